PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
TT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LEAVES := bootstrap_switch cdac_array dac_driver preamp strongarm_latch bias_gen
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
NETLISTS := $(LEAVES:%=build/netlists/%.spice) build/netlists/sar_logic.spice build/netlists/sar_logic_cosim.spice \
	build/cosim/sar_logic_core.vvp

.PHONY: all netlists symbols test search check-generated signoff typical check clean

all: netlists layout

netlists: $(NETLISTS)

# leaf schematics
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# xschem symbols of the leaves and the macro, written by xschem's own generator
XSCHEM_SHARE ?= $(dir $(shell command -v xschem))../share/xschem
SYMBOLS := $(LEAVES:%=xschem/%.sym) xschem/sar_adc.sym

symbols: $(SYMBOLS)

# the leaves' symbols come from their netlisted subckts, because xschem then netlists a sheet in its
# symbol's pin order. Indexed pins are renamed around the generator so that it keeps them apart, as the
# sheets have them. The macro's symbol is a primitive, since its subckt is the hand-written SPICE level
# and has no schematic to descend into. A change to a sheet's ports needs its symbol deleted first
xschem/%.sym: build/netlists/%.spice
	@rm -rf build/symbols/$* && mkdir -p build/symbols/$*
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' \
		-e 's/\[\([0-9][0-9]*\)\]/_index\1_/g' $< > build/symbols/$*/$*.spice
	cd build/symbols/$* && awk -f $(XSCHEM_SHARE)/make_sym_from_spice.awk $*.spice > /dev/null
	sed -e 's/_index\([0-9][0-9]*\)_/[\1]/g' build/symbols/$*/$*.sym > $@

xschem/sar_adc.sym: spice/sar_adc.spice
	@rm -rf build/symbols/sar_adc && mkdir -p build/symbols/sar_adc
	cd build/symbols/sar_adc && awk -f $(XSCHEM_SHARE)/make_sym_from_spice.awk $(CURDIR)/$< > /dev/null
	sed -e 's/^K {type=subcircuit/K {type=primitive/' -e 's/^format=".*"$$/format="@name @pinlist @symname"/' \
		build/symbols/sar_adc/sar_adc.sym > $@

# the array is typed out from the arrangement that the search chose
xschem/cdac_array.sch: analysis/cdac_arrangement.json scripts/cdac_schematic.py
	$(PYTHON) scripts/cdac_schematic.py $< $@

search:
	$(PYTHON) -m analysis.search

include layout/layout.mk
include crossings/crossings.mk
include sweep/sweep.mk

# logic
build/synth/tt.lib: $(TT_LIBERTY)
	@mkdir -p $(@D)
	cp $< $@

build/synth/sar_logic.json: rtl/sar_logic.sv synth/sar_logic.ys build/synth/tt.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log synth/sar_logic.ys

build/netlists/sar_logic.spice: build/synth/sar_logic.json scripts/logic_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/logic_netlist.py $< $(KIT_CELLS) sar_logic $@

# the same gate netlist for d_cosim, cut at the flip-flops' outputs. The flip-flops' 10 ps unit delay only
# keeps Icarus free of races between registers on one edge
build/cosim/sar_logic_core.v build/netlists/sar_logic_cosim.spice &: build/synth/sar_logic.json scripts/logic_cosim.py \
		scripts/logic_netlist.py
	@mkdir -p build/cosim build/netlists
	$(PYTHON) scripts/logic_cosim.py $< $(KIT_CELLS) sar_logic build/cosim/sar_logic_core.v \
		build/netlists/sar_logic_cosim.spice build/cosim/sar_logic_core.vvp

build/cosim/sar_logic_core.vvp: build/cosim/sar_logic_core.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.01' -s sar_logic_core -o $@ $< \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# the arrangement and the array's schematic must be what their generators give
check-generated: search xschem/cdac_array.sch symbols
	git diff --exit-code -- analysis/cdac_arrangement.json xschem/cdac_array.sch $(SYMBOLS)

test:
	$(PYTHON) -m pytest -q tests

typical: netlists
	signoff sim signoff/adc.toml dc --corner tt

signoff: netlists layout
	signoff run signoff/cdac_array.toml
	for block in $(DRAWN_BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/adc.toml

# what CI runs on every landing
check: netlists layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-generated
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/cdac_array.toml
	for block in $(DRAWN_BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/adc.toml; status=$$?; echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
