XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_27c_1v80

.PHONY: all netlists pytest signoff test lock-tt behavioural clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

pytest:
	python3 -m pytest -q scripts/tests

# Every configuration whole; SIGNOFF OPEN exits 0, SIGNOFF FAIL and ERROR do not.
signoff: netlists
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# Locked loop at one corner, with its plots
lock-tt: netlists
	python3 -m pip install -q matplotlib numpy
	signoff sim signoff/annularclock.toml loop --corner $(CORNER)
	signoff sim signoff/annularclock.toml line --corner $(CORNER)
	python3 scripts/plots.py build/signoff/annularclock.sim.loop/spec/loop/$(CORNER) build/signoff/annularclock.sim.line/spec/line/$(CORNER) doc/plots

behavioural:
	bench/behavioural/run_loop.sh build/behavioural

clean:
	rm -rf build
