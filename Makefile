MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh layout/cells.tcl signoff/primitives.toml)
ifeq ($(strip $(CELLS)),)
$(error no cell list could be read from signoff/primitives.toml)
endif
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := primitives ota qosc

.PHONY: all gds netlist check test signoff clean

all: gds netlist

gds: $(GDS)

netlist: $(NETLISTS)

build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/log
	@CELL=$* GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_cell.tcl \
		</dev/null >build/log/$*.draw.log 2>&1 || { grep -A4 '^$*:' build/log/$*.draw.log; exit 1; }
	@echo "drawn $*"

build/netlist/%.spice: $(LAYOUT_SOURCES)
	@mkdir -p build/netlist
	tclsh layout/write_netlist.tcl $* $@

check: all
	$(MAKE) test
	$(MAKE) signoff

test: all
	tclsh tests/run.tcl

# OPEN is the verdict while signoff/pending holds rows; FAIL and ERROR stop CI
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; \
		cat build/signoff-$$config.txt; \
		tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build
