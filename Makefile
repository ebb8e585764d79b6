TABLES := build/tables/.built
SIZED := build/design/jerboa_rx.json
DESIGN ?= $(SIZED)
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
# the checkout comes first on the path, so a patched copy runs its own code
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELL := jerboa_mixer

SHELL := bash
# numpy's BLAS runs one thread, as ngspice does; its threads only fight over the sizer's small matrices
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all install size sizer-report views bench-parameters tables plots model-example test check check-guard budgets study-clock-power study-mixer-sweep study-table-accuracy study-lo-candidates clean

all: views bench-parameters

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# the sizer, rebuilt when its inputs change
size: $(SIZED)

$(SIZED): $(TABLES) jerboa/sizer.py jerboa/model.py jerboa/design.py jerboa/pdk.py specs/jerboa_rx.toml \
    signoff/jerboa_rx.limits.toml
	$(RUN) -m jerboa.sizer --out $@

views: install $(DESIGN)
	$(RUN) -m jerboa.build --design $(DESIGN) --out build

# device tables, rebuilt when their generator or the corners change
tables: $(TABLES)

$(TABLES): $(VENV)/.installed jerboa/devices.py jerboa/spice.py jerboa/pdk.py jerboa/layout/mosfet.py \
    signoff/jerboa_rx.limits.toml
	$(RUN) -m jerboa.devices build --out build/tables
	touch $@

plots: tables
	$(RUN) -m jerboa.plots --tables build/tables --out doc/devices

# the tables of doc/sizer.rst, from the design file and the path runs of make path-corners
sizer-report: size
	$(RUN) -m jerboa.sizer --compare build/path --document doc/sizer_tables.rst

# the worked example of doc/model.rst
model-example: tables
	$(RUN) -m jerboa.model example --out doc/model_example.rst

test: install tables
	$(RUN) -m pytest -q

check-guard: views
	$(RUN) -m jerboa.checks guard build/gds/$(CELL).gds $(CELL)

# the .param files that the benches of signoff/jerboa_rx.toml include
bench-parameters: views
	$(RUN) -m jerboa.benches parameters $(DESIGN) build/design/path.param
	$(RUN) -m jerboa.benches rx-parameters $(DESIGN) build/design/rx.param
	$(RUN) -m jerboa.benches lo-parameters $(DESIGN) build/design/lo.param
	$(RUN) -m jerboa.benches lo-cell-parameters $(DESIGN) build/design/lo_cell.param
	$(RUN) -m jerboa.benches bias-parameters $(DESIGN) build/design/bias.param
	$(RUN) -m jerboa.benches path-gates $(DESIGN) --out build/design

# bash's time of the whole run goes to a file, so that signoff's verdict stays the last line
check: test bench-parameters
	@echo 'signoff run signoff/jerboa_rx.toml'
	@TIMEFORMAT='signoff run: %U s user, %S s system, %R s wall'; \
	    { time signoff run signoff/jerboa_rx.toml 2>&3; } 3>&2 2> build/signoff_time.txt

# the whole run's seconds per check and its CPU time, for doc/budgets.rst
budgets: install
	$(RUN) -m jerboa.budgets

# second review of the plan, case 1
study-clock-power:
	mkdir -p build/study/clock_input_power
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/study/clock_input_power/kit.lib
	cd build/study/clock_input_power && ngspice -b $(CURDIR)/benches/study/clock_input_power.spice

# table lookups against a second simulation at random points, doc/devices.rst
study-table-accuracy: tables
	$(RUN) -m jerboa.devices accuracy --count 20 --seed 5

# the sizings of tests/cases/mixer_sizings.txt through DRC, LVS and extraction
study-mixer-sweep: install
	benches/study/mixer_sweep.sh $(PYTHON) tests/cases/mixer_sizings.txt build/study/mixer_sweep

# the LO candidates of doc/lo.rst through the lo bench and its derived runs, four ngspice runs at a time
study-lo-candidates: install tables
	$(PYTHON) benches/study/lo_candidates.py tests/cases/lo_candidates.txt build/study/lo_candidates

clean:
	rm -rf build

# the schematic benches at every corner, figures in build/BENCH/CORNER.txt
.PHONY: path-corners
path-corners: bench-parameters
	benches/corners.sh $(PYTHON) path s11_db

# The rx bench at tt beside the cells' own benches, written to tests/cases/front_end_check.txt for
# the test that compares them. The path bench then runs with the gate waves of the lo bench and the
# bias bench's TIA current; the bias bench and the path bench take about six and nine CPU minutes.
.PHONY: front-end-check
front-end-check: bench-parameters
	for bench in rx lo lo_cell bias; do \
	    signoff sim signoff/jerboa_rx.toml $$bench --schematic --corner tt -j 1 --out build/signoff/check_$$bench \
	        > build/check_$$bench.log 2>&1 & \
	done; wait
	$(RUN) -m jerboa.benches path-gates $(DESIGN) --lo build/signoff/check_lo/spec/lo/tt \
	    --bias build/signoff/check_bias/spec/bias/tt --out build/design
	signoff sim signoff/jerboa_rx.toml path_gates --schematic --corner tt -j 1 --out build/signoff/check_path_gates \
	    > build/check_path_gates.log 2>&1 || true
	$(RUN) -m jerboa.benches front-end-check --rx build/signoff/check_rx/spec/rx/tt \
	    --lo-cell build/signoff/check_lo_cell/spec/lo_cell/tt --bias build/signoff/check_bias/spec/bias/tt \
	    --path-gates build/signoff/check_path_gates/spec/path_gates/tt --design $(DESIGN) --out tests/cases/front_end_check.txt

.PHONY: rx-corners
rx-corners: bench-parameters
	benches/corners.sh $(PYTHON) rx s11_db

.PHONY: lo-corners
lo-corners: bench-parameters
	benches/corners.sh $(PYTHON) lo_cell gap_ps

.PHONY: bias-corners
# both starts run, and the target fails if either missed at a corner
bias-corners: bench-parameters
	benches/corners.sh $(PYTHON) bias vboost_v; ramp=$$?; benches/corners.sh $(PYTHON) bias_off vboost_v && exit $$ramp

# the bias bench from a supply ramp at ss, -40 C and 0.95 V, after bias-corners
.PHONY: bias-crossing
bias-crossing:
	benches/crossing.sh $(PYTHON) bias ss_cold 0.95

# the lo bench at ss, -40 C and 0.95 V, after lo-corners
.PHONY: lo-crossing
lo-crossing:
	benches/crossing.sh $(PYTHON) lo_cell ss_cold 0.95
