import itertools


def next_state(state, msel):
    s1, s2, s3, s4 = state
    msel1, m6 = msel >> 1, int(msel == 0)
    p = not ((s3 or msel1) and (s4 or m6))
    q = not ((not s1) and (s2 or s3))
    return (int(p and q), s1, s2, s3)


def ring_from_reset(msel):
    seen, state, step = {}, (0, 0, 0, 0), 0
    while state not in seen:
        seen[state] = step
        state = next_state(state, msel)
        step += 1
    ring = []
    for _ in range(step - seen[state]):
        ring.append(state)
        state = next_state(state, msel)
    return ring


def main():
    for msel in range(4):
        ring = ring_from_reset(msel)
        stray = 0
        for state in itertools.product((0, 1), repeat=4):
            for _ in range(16):
                state = next_state(state, msel)
            stray += state not in ring
        high = sum(state[3] for state in ring)
        print(f"divm_ratio_msel{msel} = {len(ring)}")
        print(f"divm_s4_high_msel{msel} = {high}")
        print(f"divm_stray_states_msel{msel} = {stray}")


if __name__ == "__main__":
    main()
