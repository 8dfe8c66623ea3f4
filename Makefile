# kobclk build
CELLS := kobclk_stage kobclk_cml kobclk_dac kobclk_bias
BENCHES := tuning swing restore_mid noise ringing duty supply startup startup_codes headroom core_start slow_ramp ripple model
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
# xschem reads the kit name from the environment
export PDK := ihp-sg13g2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := signoff/kobclk.toml signoff/kobclk_crossings.toml signoff/kobclk_stage.toml
CORES ?= $(shell nproc)

.PHONY: all netlists layout extract model layout-picture rules gmid check-gmid unit signoff pending typical plots tuning-table crossings test clean
all: netlists layout extract model

# xschem needs its own folder in HOME, and memory undo when runs overlap.
build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# Magic writes rppd without its EXTBlock layer, which fix_gds.py adds.
build/layout/kobclk_stage.gds: layout/kobclk_stage.tcl layout/fix_gds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kobclk_stage.tcl
	$(PYTHON_EXE) layout/fix_gds.py $@

layout: build/layout/kobclk_stage.gds

# Our own extraction for the repeater's benches, fingers merged; see layout/extract.tcl.
build/extracted/kobclk_stage.spice: build/layout/kobclk_stage.gds build/xschem/kobclk_stage.spice layout/extract.tcl
	rm -rf build/extracted
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl
	@grep -q '^.subckt kobclk_stage ' $@ || { echo "no extracted subcircuit in $@"; exit 1; }

extract: build/extracted/kobclk_stage.spice

# Verilog-A inductor for the model bench
build/model/kobclk_ai.osdi: model/kobclk_ai.va
	@mkdir -p build/model
	openvaf $< -o $@

model: build/model/kobclk_ai.osdi

# LU.b and wide-metal spacing by our runsets in rules/, reports beside the GDS
rules: layout
	tclsh rules/check.tcl build/layout/kobclk_stage.gds

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/kobclk_stage.gds doc/kobclk_stage_layout.png

gmid:
	tclsh gmid/gmid.tcl

# The committed tables must be what the kit gives today.
check-gmid:
	@mkdir -p build/gmid
	cp gmid/*.tsv build/gmid/
	tclsh gmid/gmid.tcl
	@for table in build/gmid/*.tsv; do \
	    cmp -s $$table gmid/$$(basename $$table) || { echo "gmid/$$(basename $$table) differs from a fresh run"; cp $$table gmid/; exit 1; }; \
	done
	@echo "gm/ID tables match a fresh run"

unit:
	tclsh tests/all.tcl

signoff: netlists layout extract model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every bench at the typical corner side by side, one table of the rows.
# signoff sim also ends non-zero on a missed row, so its status goes to the table
# script, which fails only on a broken run or a missing figure.
typical: netlists layout extract model
	@mkdir -p build
	@status=0; signoff sim signoff/kobclk.toml $(BENCHES) --corner tt -j $(CORES) --out build/typical \
	    > build/typical.log 2>&1 || status=$$?; \
	tclsh tools/typical.tcl -log build/typical.log -spec build/typical/spec -status $$status -benches "$(BENCHES)"

# Datasheet plots, from runs of their own
PLOT_CORNERS := tt,ss_hot,ss_cold,ff_cold
PLOT_CORNER_RUN = signoff sim signoff/kobclk.toml tuning swing --corner $(PLOT_CORNERS) --samples 0 -j $(CORES) --out build/plots/corners
PLOT_RIPPLE_RUN = signoff sim signoff/kobclk.toml ripple --corner tt -j $(CORES) --out build/plots/ripple

# The rows' tables go to files, and a broken run stops the plots.
plots: netlists layout extract model
	@mkdir -p build/plots
	@status=0; $(PLOT_CORNER_RUN) > build/plots/corners.log 2>&1 || status=$$?; \
	tclsh tools/typical.tcl -log build/plots/corners.log -spec build/plots/corners/spec -status $$status \
	    -benches "tuning swing" > build/plots/corners.md
	@status=0; $(PLOT_RIPPLE_RUN) > build/plots/ripple.log 2>&1 || status=$$?; \
	tclsh tools/typical.tcl -log build/plots/ripple.log -spec build/plots/ripple/spec -status $$status \
	    -benches ripple > build/plots/ripple.md
	tclsh doc/plots/plots.tcl -corners build/plots/corners/spec -ripple build/plots/ripple/spec \
	    -corners_run "$(PLOT_CORNER_RUN)" -ripple_run "$(PLOT_RIPPLE_RUN)" -work build/plots -out doc/plots

# The model over every code on a supply and temperature grid at each process corner,
# outside CI; doc/tuning_table.rst is its generated result.
TUNING_RUN = signoff sim signoff/kobclk_tuning.toml tuning_table --corner tt,ss_hot,ff_cold \
    --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 -j $(CORES) --out build/tuning

tuning-table: netlists layout extract model
	@rm -rf build/tuning
	$(TUNING_RUN) > build/tuning.log 2>&1 || { tail -20 build/tuning.log; exit 1; }
	tclsh model/tuning_table.tcl -runs build/tuning/spec/tuning_table -command "make tuning-table: $(TUNING_RUN)" \
	    -revision "$$(git describe --always --dirty)" -date "$$(date -u '+%Y-%m-%d %H:%M UTC')" -out doc/tuning_table.rst

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: netlists layout extract
	tclsh bench/crossings.tcl

# The tcltest cases run on one core beside the sign-off runs, and their log follows
# the verdicts; either failing fails the test.
test: check-gmid netlists layout extract model
	@mkdir -p build
	@tclsh tests/all.tcl > build/unit.log 2>&1 & unit=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	unit_status=0; wait $$unit || unit_status=$$?; \
	echo "tclsh tests/all.tcl (run beside the sign-off):"; cat build/unit.log; \
	[ $$unit_status -eq 0 ] || { echo "tcltest cases failed (exit $$unit_status)"; status=1; }; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
