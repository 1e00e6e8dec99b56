# The venv's interpreter, named in full so that no shim or HOME decides which Python runs
PYTHON3 := /usr/bin/python3.13
PYTHON := build/venv/bin/python
CORNER ?= tt
JOBS ?= 2
DECKS := $(wildcard benches/*.sp)
RTL := rtl/sporl_pkg.sv rtl/sporl_trim.sv rtl/sporl_ctrl.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: all venv test unit signoff records loop loop-record loop-full loop-behavioural osc osc-sensitivities \
	drift fbreg-loop model params noise-plot benches crossings plots clean
.PHONY: rtl logic cosim timing

all: venv cosim

venv: build/venv/ready

build/venv/ready: requirements.txt
	$(PYTHON3) -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# TESTS AS CI RUNS THEM
test: unit signoff

unit: venv cosim
	$(PYTHON) -m pytest -q tests

signoff: venv cosim
	signoff run signoff/sporl.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# MAIN JOB
loop: venv cosim
	$(PYTHON) benches/loop.py --corner $(CORNER)

loop-record: venv cosim
	$(PYTHON) benches/loop.py --corner $(CORNER) --record doc/loop_$(CORNER).md

loop-full: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --record doc/loop_full_$(CORNER).md

loop-behavioural: venv
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --cells tests/behavioural/cells.spice

osc: venv
	$(PYTHON) benches/osc.py --corner $(CORNER)

# the ring's response to the control pair's common mode and to vdd12, which no row reads
osc-sensitivities: venv
	$(PYTHON) benches/osc.py --corner $(CORNER) --sensitivities

drift: venv
	$(PYTHON) benches/ring_drift.py --corner $(CORNER) --record doc/ring_drift_$(CORNER).md

fbreg-loop: venv
	$(PYTHON) benches/fbreg_loop.py --corner $(CORNER)

# LOGIC
rtl: build/logic/sporl_ctrl.vvp

build/logic/sporl_ctrl.vvp: $(RTL)
	mkdir -p build/logic
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module sporl_ctrl $(RTL)
	iverilog -g2012 -o $@ $(RTL)

logic: venv rtl cosim
	$(PYTHON) benches/logic.py

timing: venv
	$(PYTHON) model/timing.py --params tests/cases/params_design.json

cosim: build/cosim/sporl_logic.so

# vlnggen names the library after the .v file and builds it in the current folder
build/cosim/sporl_logic.so: $(RTL) rtl/sporl_cosim.sv rtl/sporl_logic.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -- $(VLNGGEN) --top-module sporl_logic \
		$(addprefix ../../,$^) > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# MODEL
model: venv
	$(PYTHON) benches/model.py --corner $(CORNER)

params: venv
	$(PYTHON) benches/model.py --corner $(CORNER) --write-params

noise-plot: venv
	$(PYTHON) benches/model.py --corner $(CORNER) --plot

# BLOCK BENCHES
bench-%: venv
	$(PYTHON) benches/block.py benches/$*.sp --corner $(CORNER)

benches: venv
	$(PYTHON) benches/record.py --corner $(CORNER) --jobs $(JOBS) $(DECKS)

# CROSSINGS OF THE CORNERS
crossings: venv
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# RECORDS OF A SIGNOFF RUN
# make records CHECKOUT=/path/to/clone DATE=YYYY-MM-DD, after .ci/run there
records: venv
	test -n "$(CHECKOUT)" && test -n "$(DATE)" || { echo "records: set CHECKOUT and DATE"; exit 1; }
	for corner in tt slow fast; do for bench in loop osc model pump; do \
		$(PYTHON) benches/record_run.py $(CHECKOUT) $$bench $$corner --date $(DATE) || exit 1; done; done

# PLOTS
plots: venv build/osc/$(CORNER)/osc_main/osc.txt build/loop/$(CORNER)/settle.txt
	$(PYTHON) benches/plots.py --corner $(CORNER)

build/osc/%/osc_main/osc.txt:
	$(PYTHON) benches/osc.py --corner $*

build/loop/%/settle.txt:
	$(PYTHON) benches/loop.py --corner $*

clean:
	rm -rf build
