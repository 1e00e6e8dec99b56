PYTHON := build/venv/bin/python
CORNER ?= tt
DECKS := $(wildcard benches/*.sp)

.PHONY: all venv test unit signoff loop loop-full loop-behavioural osc drift benches plots clean

all: venv

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS AS CI RUNS THEM
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run signoff/sporl.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# MAIN JOB
loop: venv
	$(PYTHON) benches/loop.py --corner $(CORNER)

loop-full: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --record doc/loop_full_$(CORNER).md

loop-behavioural: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --cells tests/behavioural/cells.spice

osc: venv
	$(PYTHON) benches/osc.py --corner $(CORNER)

drift: venv
	$(PYTHON) benches/ring_drift.py --corner $(CORNER) --record doc/ring_drift_$(CORNER).md

# BLOCK BENCHES
bench-%: venv
	$(PYTHON) benches/block.py benches/$*.sp --corner $(CORNER)

benches: venv
	$(PYTHON) benches/record.py --corner $(CORNER) $(DECKS)

# PLOTS
plots: venv build/osc/$(CORNER)/osc_main/osc.txt build/loop/$(CORNER)/settle.txt
	$(PYTHON) benches/plots.py --corner $(CORNER)

build/osc/%/osc_main/osc.txt:
	$(PYTHON) benches/osc.py --corner $*

build/loop/%/settle.txt:
	$(PYTHON) benches/loop.py --corner $*

clean:
	rm -rf build
