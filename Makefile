CORNER ?= tt
N ?= 24
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists loop loop-behavioural test test-python signoff plots clean

all: netlists rtl

include rtl/rtl.mk

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/xschem $< > build/netlist/$*.xschem.log 2>&1
	@test -s build/netlist/xschem/$*.spice || { cat build/netlist/$*.xschem.log; exit 1; }
	# xschem comments out a top cell's .subckt and .ends; restore them and drop .end so the file can be included
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/xschem/$*.spice > $@

# CLOSED LOOP
loop: netlists rtl
	signoff sim signoff/thiquad.toml loop --corner $(CORNER) --at n=$(N)

loop-behavioural: rtl
	$(PYTHON) benches/loop.py --models refbuf,dco,divider,outbuf,fbdiv,tdc,quad --folder build/loop-behavioural/$(CORNER)

# TESTS
test: netlists rtl test-rtl test-python

test-python:
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	signoff run signoff/thiquad.toml

# PLOTS
plots: netlists rtl
	$(PYTHON) benches/plot_dco.py
	$(PYTHON) benches/loop.py --folder build/loop/plot-tt
	$(PYTHON) benches/plot_lock.py build/loop/plot-tt doc/plots/lock_tt.png --title "Transistor loop at tt, N = 24 (schematic, make plots)"

clean:
	rm -rf build
