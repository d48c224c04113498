PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all build saves network pa_cal test unit signoff fsm bank ss_cold clean

all: build

build: build/cal_fsm.vvp

build/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# stress probes follow the netlists
saves:
	$(PYTHON) scripts/make_saves.py

# load network defaults of pa_passives
network:
	$(PYTHON) scripts/design_network.py --target tuned --resistance 70 --cds 1.9e-12 --pi-q 0.6 --l0 3e-9 --update circuits/pa_passives.sp

pa_cal: build
	$(SIGNOFF) sim signoff/remit.toml pa_cal --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

fsm: build
	$(SIGNOFF) sim signoff/remit.toml fsm_sim --corner tt

# cascode and bank figures at every corner
bank:
	$(PYTHON) scripts/bank_figures.py > doc/bank_figures.rst

ss_cold: build
	$(SIGNOFF) sim signoff/remit.toml pa_cal --corner ss_cold

clean:
	rm -rf build spec
