RTL_SOURCES := rtl/clock_gate.sv rtl/tdc_decode.sv rtl/unwrap.sv rtl/phase_detect.sv rtl/pi_filter.sv rtl/sigma_delta.sv \
               rtl/lock_detect.sv rtl/gain_scale.sv rtl/ratio_divide.sv rtl/band_search.sv \
               rtl/gain_measure.sv rtl/trim_search.sv rtl/regs.sv rtl/thiquad_ctrl.sv
RTL_BENCHES := $(basename $(notdir $(wildcard tests/rtl/tb_*.sv)))
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: rtl test-rtl cocotb

rtl: build/rtl/thiquad_cosim

build/rtl/thiquad_cosim: rtl/thiquad_cosim.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/thiquad_cosim.sv $(RTL_SOURCES)

build/rtl/tb_%.vvp: tests/rtl/tb_%.sv $(RTL_SOURCES) $(wildcard tests/rtl/*.svh)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -I tests/rtl -s tb_$* -o $@ $< $(RTL_SOURCES)

# UNIT BENCHES
# A bench passes only when it exits cleanly, prints no FAIL and ends on its
# own PASS line, so a bench that stops early also fails.
test-rtl: $(addprefix build/rtl/,$(addsuffix .vvp,$(RTL_BENCHES)))
	@status=0; \
	for bench in $(RTL_BENCHES); do \
	  $(VVP) -n build/rtl/$$bench.vvp > build/rtl/$$bench.log 2>&1 || status=1; \
	  grep -E '^(PASS|FAIL)' build/rtl/$$bench.log; \
	  if grep -q '^FAIL' build/rtl/$$bench.log || ! grep -q "^PASS $$bench\$$" build/rtl/$$bench.log; then status=1; fi; \
	done; \
	if [ $$status -ne 0 ]; then echo "test-rtl: FAIL"; else echo "test-rtl: PASS"; fi; \
	exit $$status

# COCOTB CASES AROUND THE PLANT
cocotb:
	$(PYTHON) tests/cocotb/run.py --folder build/cocotb
