PYTHON_BASE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hinge_sense.toml

# python environment
VENV := build/venv
PYTHON := $(VENV)/bin/python
ifeq ($(origin PYTHON),command line)
$(error PYTHON is $(VENV)/bin/python, which signoff runs by name; PYTHON_BASE picks the interpreter that makes it)
endif

.PHONY: all deps gmid gmid-corners sequencer layout macro wired wire-loads picture sizes test signoff check run-tt crossings clean \
	linearity noise-record datasheet loaded integrator tables FORCE

all: gmid sequencer layout macro wired

deps: $(VENV)/stamp

# base interpreter, rewritten only when it changes
# It is read through venvs and links, so a shell with build/venv activated names the same one.
build/python-base: FORCE
	@mkdir -p build
	@identity=$$($(PYTHON_BASE) -c 'import os, sys; print(os.path.realpath(sys._base_executable), sys.version.split()[0])') && \
	  { [ "$$identity" = "$$(cat $@ 2>/dev/null)" ] || echo "$$identity" > $@; }

$(VENV)/stamp: requirements.txt build/python-base
	$(PYTHON_BASE) -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	cp build/python-base $@

gmid: build/gmid/tt/nfet_01v8.csv

build/gmid/tt/nfet_01v8.csv: sizing/gmid.py | deps
	$(PYTHON) sizing/gmid.py --corners tt

gmid-corners: sizing/gmid.py deps
	$(PYTHON) sizing/gmid.py --corners all

# the sequencer through the stock flow: its netlist, schematic and routed layout
SEQUENCER := build/hs_sequencer.spice build/hs_sequencer.v build/layout/hs_sequencer.gds build/hs_sequencer.json
sequencer: $(SEQUENCER)

$(SEQUENCER) &: rtl/hs_sequencer.sv rtl/build_sequencer.py flow/stock.py flow/config.mk \
		flow/constraint.sdc flow/pdn.tcl flow/pins.tcl | deps
	$(PYTHON) rtl/build_sequencer.py

# benches' top level: the LVS netlist with the top cell's wire loads
wired: build/hinge_sense_wired.spice

build/hinge_sense_wired.spice: circuit/hinge_sense.spice layout/top_wiring.csv layout/wires.py | deps
	$(PYTHON) layout/wires.py netlist

# wire loads of the top cell from the macro's extraction, outside CI
wire-loads: all
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract signoff/hinge_sense_macro.toml
	$(PYTHON) layout/wires.py table

# printed sizes of every block, from the gm/ID tables
sizes: gmid deps
	for script in sizing/size_*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

test: deps
	$(PYTHON) -m pytest -q tests

# the readout at the typical corner: function, power and wake-up
run-tt: deps all
	for bench in convert power wake; do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: all
	$(SIGNOFF) run $(CONFIG)

# tests, then every configuration whole; pending rows are printed
check: deps all test
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the crossing corners, outside CI
crossings: all
	$(PYTHON) crossings/run.py

# every block on its schematic with its drawn wiring, outside CI
LOADED_RUN := build/loaded/run
loaded: all
	$(PYTHON) loaded/view.py build/loaded
	$(SIGNOFF) sim loaded/hinge_sense.toml convert settle inl noise --out $(LOADED_RUN)

# figures for the integrator at every corner, outside CI
INTEGRATOR_RUN := build/integrator/run
INTEGRATOR_JOBS ?= 8
INTEGRATOR_SUPPLY := supply pins pin_cap
INTEGRATOR_LOADS := vout_load strobe_load ready_load overrange
INTEGRATOR_RANGE :=
integrator: all
	$(SIGNOFF) sim integrator/hinge_sense.toml $(INTEGRATOR_SUPPLY) $(INTEGRATOR_LOADS) $(INTEGRATOR_RANGE) \
		-j $(INTEGRATOR_JOBS) --out $(INTEGRATOR_RUN)

# results tables of the README and the datasheet, from a CI run's build/signoff and the
# integrator's run
TABLES_BUILD ?= build/signoff
tables: deps
	$(PYTHON) -m hinge_sense.tables $(TABLES_BUILD) --integrator $(INTEGRATOR_RUN) README.md doc/datasheet.md

# analog blocks drawn by script into build/layout
layout: deps
	$(PYTHON) layout/core.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/phases.py

# top cell over the drawn blocks and the routed sequencer, with its LEF
macro: deps
	$(PYTHON) layout/macro.py

# picture of the drawn macro, with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: macro
	$(KLAYOUT_PYTHON) layout/plot.py doc/macro_layout.png

# records of the model outside CI, written into doc/
linearity: all
	$(PYTHON) -m hinge_sense.records linearity

noise-record: all
	$(PYTHON) -m hinge_sense.records noise

# datasheet plots from one named run of four benches at tt, and the picture of the core
DATASHEET_RUN := build/datasheet
datasheet: all picture
	$(SIGNOFF) sim $(CONFIG) inl settle noise wake --corner tt --out $(DATASHEET_RUN)
	$(PYTHON) -m hinge_sense.plots $(DATASHEET_RUN)/spec tt doc
