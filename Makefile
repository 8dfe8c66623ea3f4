# kobclk build
CELLS := kobclk_stage kobclk_cml kobclk_dac kobclk_bias
BENCHES := tuning swing restore_mid noise ringing duty supply startup startup_codes headroom core_start slow_ramp ripple
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := signoff/kobclk.toml signoff/kobclk_stage.toml

.PHONY: all netlists layout extract layout-picture gmid check-gmid unit signoff pending typical crossings test clean
all: netlists layout extract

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

signoff: netlists layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every bench once at the typical corner, figures only.
typical: netlists layout extract
	@for bench in $(BENCHES); do signoff sim signoff/kobclk.toml $$bench --corner tt | grep "^$$bench " || exit 1; done

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: netlists layout extract
	tclsh bench/crossings.tcl

test: check-gmid netlists layout unit signoff pending

clean:
	rm -rf build spec
