"""SPORL's phase-domain model, fitted at each corner to the block benches."""
