XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_27c_1v80

.PHONY: all netlists pytest signoff test lock-tt behavioural loop-whole clean layout

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

pytest:
	python3 -m pytest -q scripts/tests

# Every configuration whole; SIGNOFF OPEN exits 0, SIGNOFF FAIL and ERROR do not.
signoff: netlists layout
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# Locked loop and tuning curves at one corner, with their plots. The two benches run side by side.
# signoff sim exits 1 on a missed row as well as on a bench that cannot run, so its exit code is
# printed and the plots decide: they fail only when a bench left no waveforms or table behind.
LOCK_RUNS := build/lock-$(CORNER)

lock-tt: netlists
	python3 -m pip install -q matplotlib numpy
	@mkdir -p $(LOCK_RUNS)
	@( signoff sim signoff/annularclock.toml loop --corner $(CORNER) > $(LOCK_RUNS)/loop.txt 2>&1; echo $$? > $(LOCK_RUNS)/loop.rc ) & \
	( signoff sim signoff/annularclock.toml line --corner $(CORNER) > $(LOCK_RUNS)/line.txt 2>&1; echo $$? > $(LOCK_RUNS)/line.rc ) & \
	wait
	@for bench in loop line; do cat $(LOCK_RUNS)/$$bench.txt; echo "signoff sim $$bench exited $$(cat $(LOCK_RUNS)/$$bench.rc)"; done
	@grep -h '^row .*, \(missed\|not measured\)' $(LOCK_RUNS)/loop.txt $(LOCK_RUNS)/line.txt || echo "no row missed"
	python3 scripts/plots.py build/signoff/annularclock.sim.loop/spec/loop/$(CORNER) build/signoff/annularclock.sim.line/spec/line/$(CORNER) doc/plots

behavioural:
	bench/behavioural/run_loop.sh build/behavioural

# The whole transistor loop at one corner, from its preset start through the phase step. It takes
# about 50 CPU minutes a corner, so CI runs the settling run and the ten transistor cycles instead.
loop-whole: netlists
	LOOP_RUN=whole signoff sim signoff/annularclock.toml loop --corner $(CORNER)

clean:
	rm -rf build

# Drawn delay line: GDS from the Magic script, and the ring's netlist without its estimated
# wire loads, which is what the drawing is compared with
layout: netlists
	rm -rf build/layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ac_ring.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/ac_ring.gds || { grep 'Error parsing' build/layout/magic.log; exit 1; }
	sed '/^cw_/d' spice/ac_ring.spice > build/layout/ac_ring.spice
	for leaf in stage mux regen branch decode; do sed '/^CW/d' build/xschem/ac_ring_$$leaf.spice > build/layout/ac_ring_$$leaf.spice; done
