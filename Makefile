PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic cdac test conversion crossings budget plots clean clean-logic

all: logic cdac

# logic mapped to sky130_fd_sc_hd, then written as SPICE
logic: build/logic/sar_logic.spice

build/logic/sar_logic.json: rtl/sar_logic.sv flow/synth.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/sar_logic.spice: build/logic/sar_logic.json naiad/netlist.py
	$(PYTHON) -m naiad.netlist $< $@

# the committed copies are refreshed from a fresh build
spice/sar_logic.spice: build/logic/sar_logic.spice
	cp $< $@

# one side of the CDAC: the parent, the unit array and the drivers
cdac: build/cdac/cdac.spice

build/cdac/cdac.spice: naiad/cdac_writer.py
	$(PYTHON) -m naiad.cdac_writer build/cdac

budget:
	$(PYTHON) -m naiad.budget

test:
	$(PYTHON) -m pytest -q tests

conversion:
	signoff sim signoff/naiad.toml conversion --corner tt

# each block's shortest bench at crossings of the locked corners, outside CI;
# writes doc/crossings.md
crossings: layout
	$(PYTHON) -m naiad.crossings

clean-logic:
	rm -rf build/logic build/cdac

clean:
	rm -rf build

# datasheet curves from the run folders of the last `signoff run` of naiad.toml
build/plot-venv/bin/python: doc/plots/requirements.txt
	python3 -m venv build/plot-venv
	build/plot-venv/bin/python -m pip install -q -r doc/plots/requirements.txt

plots: build/plot-venv/bin/python
	build/plot-venv/bin/python doc/plots/make_plots.py $(SPEC)

include layout/Makefile.inc
include flow/Makefile.inc
