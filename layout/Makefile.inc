# drawn bootstrap pair, written as GDS by Magic from the kit's device generators

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/bootstrap_pair.gds

# Magic can stop on a script error and still exit 0, so the target is removed
# first and checked afterwards.
build/layout/bootstrap_pair.gds: layout/bootstrap_pair.tcl
	test -n "$(PDK_ROOT)" || { echo 'PDK_ROOT is not set'; exit 1; }
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bootstrap_pair.tcl \
		< /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# picture for the documents, with KLayout's Python module
PYTHON_EXE ?= python3

layout-plot: build/layout/bootstrap_pair.gds
	$(PYTHON_EXE) doc/layout/plot_layout.py $< doc/bootstrap_pair.png
