# WINDS build and test

# This machine's environment names another kit, so the kit is set here.
export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
RINGED := winds_pair_test winds_guardring_test winds_limits_test winds_mirror_test winds_latchup_test
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIBRARY := $(wildcard winds/*.tcl winds/*/*.tcl)
SCHEMATICS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
BENCHES := $(sort $(basename $(notdir $(wildcard xschem/bench/*.sch))))
SYMBOLS := $(wildcard xschem/*.sch xschem/*.sym)
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
XSCHEM = xschem -n -s -q -x -r --rcfile xschem/xschemrc
XSCHEM_ERRORS = error|not found|can not|cannot|malformed|skip record

.PHONY: all layouts netlists test unit signoff kit process sizing trim opamp-record ring clean

all: layouts

layouts: netlists $(CELLS:%=build/gds/%.gds)

netlists: $(SCHEMATICS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds $(PDK)"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no $(MAGICRC): PDK_ROOT or PDK is wrong"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "PYTHON_EXE='$(PYTHON_EXE)' cannot import klayout.db; set PYTHON_EXE to a Python with the klayout module"; exit 1; }

# One top cell per layout, from its cell script. Magic leaves EXTBlock out
# of the GDS, so every file passes through tools/extblock.py.
build/gds/%.gds: cells/%.tcl cells/%.spice tools/build_cell.tcl tools/extblock.py $(LIBRARY) | kit
	@mkdir -p build/log
	@echo "magic: $*"
	@WINDS_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tools/build_cell.tcl \
		</dev/null >build/log/$*.log 2>&1 || { cat build/log/$*.log; rm -f $@; exit 1; }
	@grep -q "build $*: writing views" build/log/$*.log || { cat build/log/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	@$(PYTHON_EXE) tools/extblock.py $@ build/mag/$*.mag || { rm -f $@; exit 1; }

# ngspice reads the kit's .spiceinit from the folder of the deck
build/netlist/.spiceinit build/benches/.spiceinit: $(wildcard $(SPICEINIT))
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds $(PDK)"; exit 1; }
	@test -f "$(SPICEINIT)" || { echo "no $(SPICEINIT): PDK_ROOT or PDK is wrong"; exit 1; }
	@mkdir -p $(@D)
	@cp "$(SPICEINIT)" $@

# A cell's schematic as one .subckt. xschem closes its output unless run
# with -r, and exits 0 over a missing symbol, so its log and netlist are
# searched for errors as well.
build/netlist/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc | build/netlist/.spiceinit
	@mkdir -p build/log build/xschem "$$HOME/.xschem"
	@echo "xschem: $*"
	@rm -f $@ build/xschem/$*.spice
	@$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $< \
		</dev/null >build/log/$*.xschem.log 2>&1 || { cat build/log/$*.xschem.log; echo "xschem failed on $<"; exit 1; }
	@! grep -i -E '$(XSCHEM_ERRORS)' build/log/$*.xschem.log || { echo "xschem reported an error on $<"; exit 1; }
	@! grep -H 'IS MISSING' build/xschem/$*.spice || { echo "xschem found no symbol for an instance of $<"; exit 1; }
	@grep -q -i '^\.subckt $* ' build/xschem/$*.spice || { echo "xschem wrote no .subckt $* from $<; it needs ipin, opin or iopin pins"; exit 1; }
	@{ echo "* $* schematic"; cat build/xschem/$*.spice; } >$@

# A bench's CACE template, netlisted at the top level, then turned into a
# plain ngspice deck without the cells that sign-off supplies
build/benches/%.spice: xschem/bench/%.sch $(SYMBOLS) xschem/xschemrc tools/bench_deck.tcl | build/benches/.spiceinit
	@mkdir -p build/log build/xschem/bench "$$HOME/.xschem"
	@echo "xschem: bench $*"
	@rm -f $@ build/xschem/bench/$*.spice
	@$(XSCHEM) --tcl 'set undo_type memory' -o build/xschem/bench -N $*.spice $< \
		</dev/null >build/log/bench_$*.xschem.log 2>&1 || { cat build/log/bench_$*.xschem.log; echo "xschem failed on $<"; exit 1; }
	@! grep -i -E '$(XSCHEM_ERRORS)' build/log/bench_$*.xschem.log || { echo "xschem reported an error on $<"; exit 1; }
	@! grep -H 'IS MISSING' build/xschem/bench/$*.spice || { echo "xschem found no symbol for an instance of $<"; exit 1; }
	@test -s build/xschem/bench/$*.spice || { echo "xschem wrote no netlist from $<"; exit 1; }
	@tclsh tools/bench_deck.tcl $(SCHEMATICS:%=-cell %) build/xschem/bench/$*.spice $@

# Every sign-off configuration, then the unit tests and own measurements,
# which read the netlists that sign-off extracted, whatever sign-off gave
test: layouts
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
		echo "stage signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	start=$$(date +%s); \
	tclsh tests/all.tcl || status=1; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; \
	exit $$status

unit:
	tclsh tests/all.tcl

# Guard-ring continuity of the cells whose devices all stand in rings
ring: $(RINGED:%=build/gds/%.gds)
	tclsh tools/guard_ring.tcl $(RINGED:%=build/mag/%.mag)

# Process parameters at the design's lengths, then the sizing report
process: | kit
	tclsh tools/process_params.tcl

sizing:
	tclsh tools/sizing_report.tcl

trim:
	tclsh tools/trim_report.tcl

# Keep the op-amp's figures of the last sign-off run, and the pages written from them
opamp-record:
	tclsh tools/opamp_record.tcl
	tclsh tools/sizing_report.tcl
	tclsh tools/trim_report.tcl

signoff: layouts
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
