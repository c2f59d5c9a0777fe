CORNER ?= tt
N ?= 24
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
REQUIREMENTS := build/requirements.stamp

.PHONY: all netlists requirements loop model test test-python signoff crossings plots clean layout extract layout-plot

all: netlists rtl

include rtl/rtl.mk

cocotb: $(REQUIREMENTS) rtl

# PYTHON PACKAGES
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/xschem $< > build/netlist/$*.xschem.log 2>&1
	@test -s build/netlist/xschem/$*.spice || { cat build/netlist/$*.xschem.log; exit 1; }
	# xschem comments out a top cell's .subckt and .ends; restore them and drop .end so the file can be included
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/xschem/$*.spice > $@

# DRAWN DIVIDER
# Magic goes on after a script error, so the GDS is removed first and the log is searched.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/divider.gds

build/layout/divider.gds: layout/divider.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/divider.tcl < /dev/null > magic.log 2>&1 || true
	@if grep -q -i '^error' build/layout/magic.log || [ ! -s $@ ]; then grep -i -A3 '^error' build/layout/magic.log; echo "layout/divider.tcl failed (build/layout/magic.log)"; rm -f $@; exit 1; fi

# signoff extracts the divider itself for every bench that includes it; this copy is for make divider-lr
extract: build/extracted/divider.spice

build/extracted/divider.spice: build/layout/divider.gds build/netlist/divider.spice
	signoff extract signoff/divider.toml divider
	@test -s $@

layout-plot: $(REQUIREMENTS) build/layout/divider.gds
	$(PYTHON) layout/plot_layout.py build/layout/divider.gds doc/plots/divider_layout.png --title "divider, layout/divider.tcl (make layout)"

# WHOLE TRANSISTOR LOOP
# signoff sim prints every row of the loop bench. The whole run has no settling runs, so it leaves
# the two agreement rows unmeasured, and signoff sim then exits non-zero; the target's verdict is the
# run's own: it fails unless the run printed locked = 1. The folder is emptied first, so no earlier
# run's log can stand in for this one.
loop: $(REQUIREMENTS) netlists rtl layout
	@rm -rf build/loop-$(CORNER)
	@signoff sim signoff/thiquad.toml loop --corner $(CORNER) --at n=$(N) --at whole=1 --out build/loop-$(CORNER) || true
	@logs="$$(ls build/loop-$(CORNER)/spec/loop/$(CORNER)_n_*_whole_*/command.log 2>/dev/null)"; \
	if [ "$$(echo "$$logs" | grep -c .)" != 1 ]; then echo "make loop: expected one run log in build/loop-$(CORNER), found: $$logs"; exit 1; fi; \
	if grep -q '^locked = 1$$' $$logs; then echo "make loop: locked at $(CORNER), N = $(N)"; \
	else echo "make loop: not locked at $(CORNER), N = $(N) (or the run stopped; see $$logs)"; exit 1; fi

# MODEL AGAINST THE SETTLING RUN
# The comparison runs the model from the settling runs' own presets, offsets and fit, which the loop
# bench leaves in settling_setup.json beside its runs, so it prints what the agreement rows judge.
# LOOP_RUNS can point at another run's loop folder, e.g. build/sim-loop-ff/spec/loop/ff.
LOOP_RUNS ?= build/signoff/thiquad/spec/loop/$(CORNER)
model: $(REQUIREMENTS) netlists rtl layout
	@if [ ! -f $(LOOP_RUNS)/settling_setup.json ]; then \
	  echo "make model: no settling runs at $(CORNER): $(LOOP_RUNS)/settling_setup.json is missing; run make signoff (or the loop bench at $(CORNER)) first"; exit 1; fi
	@# the step table is printed whether or not every row is met; the target fails as the rows do
	@status=0; signoff sim signoff/thiquad.toml model --corner $(CORNER) --out build/model-$(CORNER) || status=$$?; \
	$(PYTHON) benches/model_bench.py --step build/model-$(CORNER)/spec/model/$(CORNER) \
	  --transistor $(LOOP_RUNS)/settling_[0-9].[0-9][0-9].txt || status=1; \
	exit $$status

# PLOTS FROM THE WHOLE TT LOOP RUN (make loop first)
# The tuning plot adds points across the fine code of the bands nearest 1.2 GHz, so the DAC's bow shows
plots: $(REQUIREMENTS) build/dco-sweep/tt/dco_sweep_tt.csv
	$(PYTHON) benches/plot_dco.py build/loop-tt/spec/loop/tt_n_24.0_whole_1.0/dco/dco_table_tt.csv --run "band table of make loop CORNER=tt" \
		--sweep build/dco-sweep/tt/dco_sweep_tt.csv --sweep-run "make plots (benches/dco_sweep.py) at tt"
	$(PYTHON) benches/plot_lock.py build/loop-tt/spec/loop/tt_n_24.0_whole_1.0 doc/plots/lock_tt.png --title "make loop CORNER=tt N=24, schematic"

build/dco-sweep/tt/dco_sweep_tt.csv: $(REQUIREMENTS) $(NETLISTS) benches/dco_sweep.py benches/dco.py
	$(PYTHON) benches/dco_sweep.py --folder build/dco-sweep/tt

# DIVIDER SENSITIVITY, EXTRACTED LAYOUT AT TT AND SS
# The bench loads the divider with the schematic netlists of its next stages, and the port check
# reads the divider's schematic, so the netlists are built too. LR_WORKERS=2 leaves more of a
# shared machine free.
.PHONY: divider-lr
LR_WORKERS ?= 4
divider-lr: $(REQUIREMENTS) netlists build/extracted/divider.spice
	$(PYTHON) benches/divider_lr.py build/extracted/divider.spice --workers $(LR_WORKERS) --run "make divider-lr"

# QUAD BENCH OVER MISMATCH SAMPLES, OUTSIDE CI
# ss is the corner nearest a limit with the 8-bit adjuster and the differential buffer: ten samples
# there (signoff sim at commit c191d2a) gave duty 48.86 to 49.70 % and buffer delay differences up to
# 18.1 ps, where ten at tt gave 49.39 to 49.83 % and up to 13.65 ps. signoff sim adds the nominal run,
# and the verdict is the summary's, over the samples. CORNER=tt sweeps the typical corner instead.
# A sample takes about 290 CPU-seconds at ss (170 to 345 at tt), so 100 samples take about 8
# CPU-hours; SWEEP_CORES leaves the rest of the machine free.
.PHONY: mismatch-sweep
SAMPLES ?= 100
SWEEP_CORES ?= 3
SWEEP_PLOT ?= doc/plots/mismatch_sweep.png
mismatch-sweep: CORNER = ss
mismatch-sweep: $(REQUIREMENTS) netlists layout
	@signoff sim signoff/thiquad.toml quad --corner $(CORNER) --samples $(SAMPLES) -j $(SWEEP_CORES) --out build/mismatch-sweep || true
	$(PYTHON) benches/mismatch_sweep.py build/mismatch-sweep --corner $(CORNER) --samples $(SAMPLES) --plot $(SWEEP_PLOT) --run "make mismatch-sweep"

# DATASHEET FROM THE LAST SIGN-OFF REPORTS
# Another run's reports can be given with the name of that run, e.g.
#   make datasheet THIQUAD_REPORT=... DIVIDER_REPORT=... DATASHEET_RUN="CI run of commit e6e881f"
THIQUAD_REPORT ?= build/signoff/thiquad/report.json
DIVIDER_REPORT ?= build/signoff/divider/report.json
DATASHEET_RUN ?= last make signoff in this working tree
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py --thiquad $(THIQUAD_REPORT) --divider $(DIVIDER_REPORT) --run "$(DATASHEET_RUN)"

# LOGIC THROUGH THE STOCK OPENROAD FLOW (build/flow)
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# TESTS
test: $(REQUIREMENTS) netlists rtl test-rtl test-python

test-python: $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

signoff: $(REQUIREMENTS) netlists rtl layout
	signoff run signoff/thiquad.toml

# CROSSINGS OF THE SPECIFICATION'S RANGES, OUTSIDE CI
crossings: $(REQUIREMENTS) netlists rtl layout
	signoff sim benches/crossings.toml $(shell awk '/^\[\[bench\]\]/ {b = 1; next} /^\[/ {b = 0} b && /^name =/ {gsub(/"/, "", $$3); print $$3}' benches/crossings.toml)

clean:
	rm -rf build
