# WINDS build and test

# This machine's environment names another kit, so the kit is set here.
export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
RINGED := winds_pair_test winds_guardring_test winds_limits_test winds_mirror_test winds_latchup_test
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIBRARY := $(wildcard winds/*.tcl winds/*/*.tcl)

.PHONY: all layouts test unit signoff kit process sizing ring clean

all: layouts

layouts: $(CELLS:%=build/gds/%.gds)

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

signoff: layouts
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
