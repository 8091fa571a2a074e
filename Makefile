MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh layout/cells.tcl signoff/primitives.toml)
ifeq ($(strip $(CELLS)),)
$(error no cell list could be read from signoff/primitives.toml)
endif
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := primitives ota qosc

PYTHON_EXE ?= python3

# pairs inside a ring of their own tap kind, which the ring check must pass
RINGED := $(foreach cell,$(CELLS),$(if $(or $(and $(filter guardring_p_%,$(cell)),$(findstring __diffpair_nfet_,$(cell))),$(and $(filter guardring_n_%,$(cell)),$(findstring __diffpair_pfet_,$(cell)))),$(cell)))

PARAMS ?= sizing/params.tcl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := ota ota_unit ota_bias bias limiter vcm qosc
SCHEMATIC_NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)

.PHONY: all gds netlist schematic sizing tables check test rings signoff clean excess-groups

all: gds netlist schematic sizing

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

schematic: $(SCHEMATIC_NETLISTS)

# the committed sizing files made again, for signoff's rebuilt check
sizing: build/sizing/devices.tbl build/sizing/params.tcl build/sizing/ota_char.tbl build/sizing/limiter.tbl build/sizing/nodecap.tbl

build/sizing/devices.tbl: bench/devices.sp bench/run.tcl sizing/devices.tcl sizing/corners.tcl signoff/corners.toml
	@mkdir -p build/sizing
	tclsh sizing/devices.tcl $@

build/sizing/params.tcl: sizing/size.tcl sizing/blocks.tcl sizing/excess.tcl sizing/loop.tcl sizing/corners.tcl sizing/devices.tbl sizing/ota_char.tbl sizing/limiter.tbl sizing/nodecap.tbl
	@mkdir -p build/sizing
	tclsh sizing/size.tcl sizing/devices.tbl $@ char=sizing/ota_char.tbl limiter=sizing/limiter.tbl nodecap=sizing/nodecap.tbl

build/sizing/ota_char.tbl: bench/ota/char.sp bench/run.tcl sizing/char.tcl sizing/corners.tcl $(SCHEMATIC_NETLISTS)
	@mkdir -p build/sizing
	tclsh sizing/char.tcl $@

LIMITER_CELLS := bias ota vcm limiter
build/sizing/limiter.tbl: bench/qosc/limiter_char.sp bench/qosc/held.inc bench/run.tcl sizing/char.tcl sizing/corners.tcl $(SCHEMATIC_NETLISTS)
	@mkdir -p build/sizing
	tclsh sizing/char.tcl $@ bench/qosc/limiter_char.sp $(LIMITER_CELLS:%=build/netlist/%.spice)

NODECAP_CELLS := qosc ota ota_unit bias vcm limiter
build/sizing/nodecap.tbl: bench/qosc/nodecap.sp bench/qosc/held_nodes.inc bench/qosc/admittance.inc bench/run.tcl sizing/char.tcl sizing/corners.tcl sizing/params.spice $(SCHEMATIC_NETLISTS)
	@mkdir -p build/sizing
	tclsh sizing/char.tcl $@ bench/qosc/nodecap.sp $(NODECAP_CELLS:%=build/netlist/%.spice)

# rewritten only when PARAMS names another file, so the netlists follow that change too
build/xschem/params_path: FORCE
	@test -f "$(PARAMS)" || { echo "no params file $(PARAMS): run the sizing or give PARAMS=file" >&2; exit 1; }
	@mkdir -p build/xschem
	@echo "$(abspath $(PARAMS))" | cmp -s - $@ || echo "$(abspath $(PARAMS))" >$@

FORCE:

# xschem exits 0 when a size cannot be read and writes "?" or the tcleval text in its place;
# top_is_subckt makes the top level a .subckt in the symbol's pin order
SCHEMATIC_RUN = build/xschem/$*
$(SCHEMATIC_NETLISTS): build/netlist/%.spice: design/%.sch design/%.sym build/xschem/params_path $(PARAMS) $(wildcard design/*.sym)
	@mkdir -p $(SCHEMATIC_RUN) build/netlist build/log $(HOME)/.xschem
	@xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath design); set bespice_listen_port {}; set top_is_subckt 1; if {[catch {source $(abspath $(PARAMS))} problem]} {puts stderr "$(PARAMS): $$problem"; exit 1}' \
		-o $(SCHEMATIC_RUN) -N $*.spice design/$*.sch >build/log/$*.xschem.log 2>&1 \
		|| { tail -n 5 build/log/$*.xschem.log >&2; echo "$*: xschem failed" >&2; exit 1; }
	@sed -n '/^\.subckt $* /,/^\.ends/p' $(SCHEMATIC_RUN)/$*.spice >$(SCHEMATIC_RUN)/subckt.spice
	@test "$$(grep -c '^\.subckt ' $(SCHEMATIC_RUN)/subckt.spice)" = 1 || { echo "$*: not one .subckt $* in $(SCHEMATIC_RUN)/$*.spice" >&2; exit 1; }
	@pins="$$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' design/$*.sym | tr '\n' ' ')"; \
	ports="$$(sed -n 's/^\.subckt $* //p' $(SCHEMATIC_RUN)/subckt.spice) "; \
	test "$$ports" = "$$pins" || { echo "$*: ports '$$ports' differ from symbol pins '$$pins'" >&2; exit 1; }
	@! grep -nE 'tcleval|=\?|(^| )(W|L|nf)=([^0-9.]|$$)' $(SCHEMATIC_RUN)/subckt.spice >&2 || { echo "$*: size not read from $(PARAMS)" >&2; exit 1; }
	@test "$$(grep -ci '^X' $(SCHEMATIC_RUN)/subckt.spice)" = "$$(grep -c '^C {\(sky130_fd_pr/\|[a-z_0-9]*\.sym\)' design/$*.sch)" \
		|| { echo "$*: device and cell count differs from design/$*.sch" >&2; exit 1; }
	@cp $(SCHEMATIC_RUN)/subckt.spice $@
	@echo "netlisted $* with $(PARAMS)"

check: all
	$(MAKE) test
	$(MAKE) rings
	$(MAKE) signoff
	$(MAKE) excess-groups EXCESS_GROUPS_TABLE=build/excess_groups/table.rst

test: all
	tclsh tests/run.tcl

rings: $(RINGED:%=build/gds/%.gds)
	$(PYTHON_EXE) checks/rings.py $^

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

# the figure tables of the documents, from the last signoff run of each configuration
tables:
	tclsh checks/spec_table.tcl build/signoff/primitives/spec/values.csv signoff/primitives.toml doc/primitives_figures.rst
	tclsh checks/spec_table.tcl build/signoff/ota/spec/values.csv signoff/ota.toml doc/ota_figures.rst
	tclsh checks/spec_table.tcl build/signoff/qosc/spec/values.csv signoff/qosc.toml doc/qosc_figures.rst
	tclsh checks/excess_table.tcl doc/excess_table.rst
	tclsh checks/lag_table.tcl build/signoff/qosc/spec/lag doc/lag_table.rst

# the sample deviation of the loop's excess by block, against the 30 samples of the
# last signoff run of qosc; about 9 minutes on one core
EXCESS_GROUPS_TABLE ?= doc/qosc_excess_groups.rst
excess-groups: all
	@test -f build/signoff/qosc/spec/values.csv || { echo "no build/signoff/qosc/spec/values.csv: run signoff on signoff/qosc.toml first" >&2; exit 1; }
	tclsh bench/qosc/excess_groups.tcl build/signoff/qosc/spec/excess build/excess_groups
	tclsh checks/excess_groups_sum.tcl build/excess_groups/groups.csv build/signoff/qosc/spec/values.csv --table $(EXCESS_GROUPS_TABLE)

clean:
	rm -rf build
