# drawn layouts, written as GDS by Magic from the kit's device generators

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = bootstrap_pair cdac_array

.PHONY: layout layout-plot

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic can stop on a script error and still exit 0, so the target is removed
# first and checked afterwards.
build/layout/%.gds: layout/%.tcl
	test -n "$(PDK_ROOT)" || { echo 'PDK_ROOT is not set'; exit 1; }
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# pictures for the documents, with KLayout's Python module
PYTHON_EXE ?= python3

layout-plot: $(LAYOUTS:%=build/layout/%.gds)
	$(PYTHON_EXE) doc/layout/plot_layout.py build/layout/bootstrap_pair.gds doc/bootstrap_pair.png
	$(PYTHON_EXE) doc/layout/plot_layout.py build/layout/cdac_array.gds doc/cdac_array.png
