VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN ?= build/signoff/remit.sim.pa_cal/spec/pa_cal/tt_freq_2400000000.0_temp_27.0_vdd_1.5

# benches run python3 from PATH, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build layout layout_png pa_cal test unit signoff saves network fsm flow model_params datasheet bank sweep vcas_sweep ss_cold crossings late_drive plots clean

all: build

build: build/cal_fsm.vvp $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib

build/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the drawn core: GDS from the script, Magic's extraction through signoff (LVS must match),
# then the same netlist with each transistor's fingers joined, which every bench simulates
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/extracted/pa_core_joined.spice

build/layout/pa_core.gds: layout/pa_core.tcl
	mkdir -p build/layout
	cd build/layout && echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/pa_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	grep -q "^pa_core bbox" build/layout/magic.log
	test -s $@

build/extracted/pa_core_joined.spice: build/layout/pa_core.gds circuits/pa_core.sp scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/pa_core.toml pa_core -D joined= --to build/magic
	python3 scripts/merge_fingers.py build/magic/pa_core.spice $@

# doc/pa_core_layout.png from the built GDS, with KLayout's Python ($(PYTHON_EXE) on this machine)
PYTHON_EXE ?= python3
layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/pa_core.gds doc/pa_core_layout.png

# calibration bench at typical, both band edges
# the crossing rows set their own vdd and temp, so the corner's own are given back here
pa_cal: build layout
	$(SIGNOFF) sim signoff/remit.toml pa_cal --corner tt --at vdd=1.5 --at temp=27

unit: build
	$(PYTHON) -m pytest -q tests

# the configurations run side by side (the drawn core's short run fills the cores that the long
# cal_ramp run leaves idle), each into its own log, printed in turn once both have ended
signoff: build layout
	@status=0; pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

# stress probes follow the netlists
saves: build layout
	$(PYTHON) scripts/make_saves.py

# load network defaults of pa_passives
network: build
	$(PYTHON) scripts/design_network.py --resistance 68 --theta 170 --feed 0.75 --pi-q 0.9 --series-q 1 --update circuits/pa_passives.sp

fsm: build
	$(SIGNOFF) sim signoff/remit.toml fsm_sim --corner tt

# the model's parameters at tt and 2.44 GHz for the logic's bench, tests/cases/model_tt_2440.params
model_params: build layout
	$(PYTHON) scripts/model_params.py

# cal_fsm through the kit's OpenROAD flow, in signoff's run folder (build/flow when the script runs alone)
flow: build
	$(SIGNOFF) sim signoff/remit.toml fsm_flow --corner tt

# cascode and bank figures at every corner
bank: build
	$(PYTHON) scripts/bank_figures.py > doc/bank_figures.rst

# output power, PAE and stress against a forced cascode gate
vcas_sweep: build
	$(PYTHON) scripts/vcas_sweep.py > doc/vcas_sweep.rst

# the model's output power and PAE against frequency at tt and against code at every corner,
# doc/sweep.rst and its two plots
sweep: build layout
	$(PYTHON) scripts/model_sweep.py --jobs 3

ss_cold: build
	$(SIGNOFF) sim signoff/remit.toml pa_cal --corner ss_cold --at vdd=1.4 --at temp=-40

# shortest benches at the corner crossings, doc/crossings.rst; CI never runs signoff/crossings/
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 3

# pa_cal at tt and ss_hot with the drive on at enable and 180 ns after it, doc/late_drive.rst
late_drive: build
	$(PYTHON) scripts/late_drive.py --jobs 4 > build/late_drive.rst
	mv build/late_drive.rst doc/late_drive.rst

# the datasheet's generated tables and doc/pa_cal_codes.png, from the sign-off run of a project
# root (ROOT_RUN, after make test there)
ROOT_RUN ?= .
datasheet: $(PYTHON)
	$(PYTHON) scripts/datasheet_tables.py $(ROOT_RUN)

# waveforms of a pa_cal run, after make pa_cal
plots: build
	$(PYTHON) scripts/plot_waveforms.py $(RUN)

clean:
	rm -rf build
