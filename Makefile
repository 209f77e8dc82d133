# Isdor cell library: views, sign-off and tests

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# every drawn cell
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.mag))))

.PHONY: all setup views update signoff check-template test clean

all: views

setup:
	@bash scripts/setup.sh

views: setup
	@mkdir -p build/gds build/lef build/cdl
	CELLS="$(CELLS)" $(MAGIC) scripts/views.tcl < /dev/null > build/views.log 2>&1 || (cat build/views.log; exit 1)
	tclsh scripts/site_lef.tcl build/lef/isdor_site.lef
	tclsh scripts/cdl.tcl build/cdl/isdor.cdl $(CELLS)

# Copies the rebuilt views over the committed ones, after a change to a cell
update: views
	cp build/lef/*.lef lef/
	cp build/cdl/isdor.cdl cdl/

signoff: views
	signoff run signoff/isdor.toml

check-template: views
	tclsh tests/all.tcl

# Runs everything, prints the pending list and ends on the test count line
test: views
	@status=0; \
	signoff run signoff/isdor.toml || status=1; \
	echo; echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then grep -vE '^\s*(#|$$)' signoff/pending; else echo "signoff/pending is missing"; status=1; fi; \
	echo; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
