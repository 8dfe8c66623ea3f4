# kobclk build
CELLS := kobclk_stage kobclk_cml kobclk_dac kobclk_bias
BENCHES := tuning swing restore_mid noise ringing duty supply startup headroom core_start slow_ramp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists check-schematics gmid check-gmid unit signoff pending typical test clean
all: netlists

# Schematics are typed out from design/src and committed.
schematics: $(CELLS:%=design/%.sch) $(CELLS:%=design/%.sym)
.PRECIOUS: design/%.sch design/%.sym

design/%.sch design/%.sym: design/src/%.cir design/schgen.tcl
	tclsh design/schgen.tcl $< design

check-schematics:
	@mkdir -p build/schematics
	@for cell in $(CELLS); do \
	    tclsh design/schgen.tcl design/src/$$cell.cir build/schematics || exit 1; \
	    cmp -s build/schematics/$$cell.sch design/$$cell.sch || { echo "design/$$cell.sch is not what design/src/$$cell.cir gives"; exit 1; }; \
	    cmp -s build/schematics/$$cell.sym design/$$cell.sym || { echo "design/$$cell.sym is not what design/src/$$cell.cir gives"; exit 1; }; \
	done
	@echo "schematics match their sources"

# xschem needs its own folder in HOME, and memory undo when runs overlap.
build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@grep -q '^.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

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

signoff: netlists
	signoff run signoff/kobclk.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every bench once at the typical corner, figures only.
typical: netlists
	@for bench in $(BENCHES); do signoff sim signoff/kobclk.toml $$bench --corner tt | grep "^$$bench " || exit 1; done

test: check-schematics check-gmid netlists unit signoff pending

clean:
	rm -rf build spec
