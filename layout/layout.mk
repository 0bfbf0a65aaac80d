MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout cdac-coupling cdac-bridges cdac-png layout-png

DRAWN_BLOCKS := bootstrap_switch preamp strongarm_latch

layout: build/gds/cdac_array.gds $(DRAWN_BLOCKS:%=build/gds/%.gds)

# magic exits 0 on a Tcl error, so the log and a fresh GDS are checked
build/gds/cdac_array.gds: layout/cdac_array.tcl layout/cdac_bridges.json analysis/cdac_arrangement.json
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_array.tcl < /dev/null > build/gds/cdac_array.log 2>&1
	@if grep -qiE 'error|problems occurred' build/gds/cdac_array.log || ! test -s $@; then \
		cat build/gds/cdac_array.log; echo "cdac_array: drawing failed" >&2; rm -f $@; exit 1; fi

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@if grep -qiE 'error|problems occurred' build/gds/$*.log || ! test -s $@; then \
		cat build/gds/$*.log; echo "$*: drawing failed" >&2; rm -f $@; exit 1; fi

# the schematic takes its bridges from the same file as the layout
xschem/cdac_array.sch: layout/cdac_bridges.json

build/extracted/cdac_array.spice: build/gds/cdac_array.gds build/netlists/cdac_array.spice
	signoff extract signoff/cdac_array.toml

cdac-coupling: build/extracted/cdac_array.spice
	$(PYTHON) -m analysis.cdac_extraction coupling $< analysis/cdac_arrangement.json

# resize the bridges from the array as drawn now, then redraw it and its schematic
cdac-bridges: build/extracted/cdac_array.spice
	$(PYTHON) layout/cdac_bridges.py $< analysis/cdac_arrangement.json layout/cdac_bridges.json
	$(MAKE) --no-print-directory build/gds/cdac_array.gds xschem/cdac_array.sch build/netlists/cdac_array.spice build/extracted/cdac_array.spice
	$(PYTHON) -m analysis.cdac_extraction coupling build/extracted/cdac_array.spice analysis/cdac_arrangement.json

cdac-png: doc/img/cdac_array.png

doc/img/cdac_array.png: build/gds/cdac_array.gds doc/img/layout.py
	$(KLAYOUT_PYTHON) doc/img/layout.py $< $@

# the drawn front end, each block at its own aspect
layout-png: cdac-png doc/img/bootstrap_switch.png doc/img/preamp.png doc/img/strongarm_latch.png

doc/img/bootstrap_switch.png: build/gds/bootstrap_switch.gds doc/img/layout.py
	$(KLAYOUT_PYTHON) doc/img/layout.py $< $@ 760 300

doc/img/preamp.png: build/gds/preamp.gds doc/img/layout.py
	$(KLAYOUT_PYTHON) doc/img/layout.py $< $@ 400 760

doc/img/strongarm_latch.png: build/gds/strongarm_latch.gds doc/img/layout.py
	$(KLAYOUT_PYTHON) doc/img/layout.py $< $@ 680 400
