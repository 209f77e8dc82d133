# Isdor cell library: views, sign-off and tests

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# every drawn cell
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.mag))))

# typical Liberty, the source of the Verilog models' delays
TYPICAL_LIB := lib/isdor_tt_1p20V_25C.lib

# drawn cells whose layout or schematic holds a MOS device, each checked on a row between taps
TAP := tap
DEVICE_CELLS := $(sort $(basename $(notdir \
	$(shell grep -l -E '^<< (hv)?[np]mos >>$$' cells/*.mag) \
	$(shell grep -l -i -E '^[mx]\S*(\s+\S+){4}\s+sg13_(lv|hv)_[np]mos' cells/*.spice))))

# the kit cell whose output edges shape every input edge of the characteriser
KIT_DRIVER := sg13g2_inv_1

# KLayout's Python, for the block's GDS
PYTHON_EXE ?= python3

.PHONY: all setup views lib corners verilog block block-timing upset update signoff check-template check-devices test clean

all: views lib verilog block

setup:
	@bash scripts/setup.sh

views: setup
	@mkdir -p build/gds build/lef build/cdl
	CELLS="$(CELLS)" $(MAGIC) scripts/views.tcl < /dev/null > build/views.log 2>&1 || (cat build/views.log; exit 1)
	tclsh scripts/site_lef.tcl build/lef/isdor_site.lef
	tclsh scripts/cdl.tcl build/cdl/isdor.cdl $(CELLS)

# Liberty of every drawn cell at the corners of the locked specification, on the netlists of
# signoff extract (JOBS ngspice sessions at once, default the core count)
lib: views
	@mkdir -p build/extracted build/lib
	signoff extract signoff/isdor.toml $(DEVICE_CELLS) $(KIT_DRIVER)
	tclsh char/char.tcl build/lib $(CELLS)

# Liberty at the extra corners of char/corners.toml (ff, sf, fs), written into lib/corners/ and
# committed; not run in CI, and outside the rebuilt comparison
corners: views
	@mkdir -p build/extracted lib/corners
	signoff extract signoff/isdor.toml $(DEVICE_CELLS) $(KIT_DRIVER)
	CORNERS=char/corners.toml tclsh char/char.tcl lib/corners $(CELLS)

# The Verilog model reads the committed typical Liberty, so that a rebuilt Liberty within the
# rebuilt tolerance leaves it unchanged. No rule here makes that file, so make stops when it is missing.
verilog: build/verilog/isdor.v

build/verilog/isdor.v: $(TYPICAL_LIB) scripts/verilog.tcl scripts/liberty.tcl
	@mkdir -p build/verilog
	tclsh scripts/verilog.tcl $(TYPICAL_LIB) $@

# Places and routes block/tree.v in a fresh build/block, then merges the routed DEF with the cells' GDS
block: views
	rm -rf build/block
	@mkdir -p build/block
	openroad -no_init -exit block/pnr.tcl > build/block/pnr.log 2>&1 || (tail -40 build/block/pnr.log; exit 1)
	@grep -E '^(floorplan|instances):' build/block/pnr.log
	$(PYTHON_EXE) block/merge.py build/block/6_final.def build/gds build/block/6_final.gds

# Block timing at tt and ss, on the routed netlist and SPEF that make block writes
BLOCK_ROUTED := build/block/6_final.v build/block/6_final.spef

block-timing: build/block/timing.rpt

build/block/timing.rpt: block/sta.tcl block/block.sdc $(BLOCK_ROUTED) lib/isdor_tt_1p20V_25C.lib lib/isdor_ss_1p08V_125C.lib
	sta -no_init -no_splash -exit block/sta.tcl

# The upset study alone, at tt and ss, on the netlists of signoff extract. signoff sim exits
# non-zero while rows of cells not drawn yet have no figure, so the target is judged by the
# study's own last line at each corner.
UPSET_RUNS := build/signoff/isdor.sim.upset/spec/upset

upset: views
	rm -rf $(UPSET_RUNS)
	-signoff sim signoff/isdor.toml upset
	@for corner in tt ss; do \
		grep -q "^upset study at $$corner: [0-9]* transients in" $(UPSET_RUNS)/$$corner/command.log \
			|| { echo "upset study: no finished run at $$corner, see $(UPSET_RUNS)/$$corner/command.log"; exit 1; }; \
	done

# Copies the rebuilt views over the committed ones, after a change to a cell
update: views lib
	cp build/lef/*.lef lef/
	cp build/cdl/isdor.cdl cdl/
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory verilog
	cp build/verilog/isdor.v verilog/
	$(MAKE) --no-print-directory block block-timing
	cp build/block/timing.rpt block/

signoff: views lib verilog block
	signoff run signoff/isdor.toml

check-template: views
	tclsh tests/all.tcl

# Rebuilds the extracted netlists and the rows tap, cell, tap, then checks the devices of each
check-devices: views
	@mkdir -p build/extracted build/rows
	rm -f $(foreach cell,$(DEVICE_CELLS),build/extracted/$(cell).spice build/rows/$(cell)_row.gds)
	signoff extract signoff/isdor.toml $(DEVICE_CELLS)
	ROWS="$(foreach cell,$(DEVICE_CELLS),$(cell)_row {$(TAP) $(cell) $(TAP)})" \
		$(MAGIC) scripts/row.tcl < /dev/null > build/rows/row.log 2>&1 || (cat build/rows/row.log; exit 1)
	tclsh check/devices.tcl $(DEVICE_CELLS)

# Runs everything, prints the pending list and ends on the test count line
test: views lib block
	@status=0; \
	$(MAKE) --no-print-directory verilog || status=1; \
	signoff run signoff/isdor.toml || status=1; \
	echo; $(MAKE) --no-print-directory check-devices || status=1; \
	echo; echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then grep -vE '^\s*(#|$$)' signoff/pending; else echo "signoff/pending is missing"; status=1; fi; \
	echo; $(MAKE) --no-print-directory block-timing || status=1; \
	echo; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
