# The drawn core: layout/cgm_core.tcl in Magic (batch, the kit's magicrc) writes the GDS.
#   make layout        build/layout/cgm_core.gds (never committed)
#   make test-layout   tcltest cases of the script's procedures (tests/layout/)
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS  := build/layout/cgm_core.gds

.PHONY: layout test-layout
build: layout
test: test-layout

layout: $(LAYOUT_GDS)

# Magic may exit 0 after an error in a script: the script's last line says that it wrote the GDS.
$(LAYOUT_GDS): layout/cgm_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && CGM_CORE_GDS=$(@F) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cgm_core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^cgm_core.tcl: wrote' $(@D)/magic.log || { tail -20 $(@D)/magic.log; echo 'make layout: Magic did not write the GDS'; exit 1; }
	test -s $@

# tests/tcl/all.tcl runs every *.test of the folder given and fails on any failed test.
test-layout: build/netlists/cgm_core.spice
	tclsh tests/tcl/all.tcl -testdir tests/layout

# The layout plot of the datasheet (committed): KLayout's Python module draws the built GDS.
#   make layout-png    doc/cgm_core_layout.png
PYTHON_EXE  ?= python3
.PHONY: layout-png
layout-png: $(LAYOUT_GDS) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_GDS) doc/cgm_core_layout.png 420
