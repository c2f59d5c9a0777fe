# Logic power in LOCK is the clock of idle registers

The flow bench's power report of the routed logic gave 3.09 mW in LOCK against the 2.5 mW budget (`signoff sim signoff/thiquad.toml flow` at commit 1e717e7, the routed netlist with its SPEF at the typical Liberty, 25 °C and 1.80 V, switching activity of 2000 LOCK cycles from the gate-level simulation around the typed-in tt plant). With the IP's analog top at 11.42 mW (loop bench at tt, CI run of commit ba2937a) the total is 14.5 mW, inside the 20 mW limit, so only the logic's own budget is missed.

Almost all of it is clock. The clock tree takes 1.56 mW (0.14 mW of it in the 70 dummy loads that clock tree synthesis adds for balance) and the flip-flops' clock pins take 1.41 mW, while the combinational logic takes 0.12 mW. Only 71 of the 681 registers change in LOCK, in the feedback counter and its synchroniser, the filter, the ΣΔ and the phase detector. The rest are clocked every cycle and hold their value.

| RTL instance | Registers | Toggling in LOCK | Power of its flip-flops |
|---|---|---|---|
| `measure` (gain_measure) | 169 | 0 | 0.34 mW |
| `scale` (gain_scale) | 130 | 0 | 0.26 mW |
| `registers` (regs) | 98 | 0 | 0.20 mW |
| thiquad_ctrl's own | 95 | 3 | 0.19 mW |
| `band` (band_search) | 47 | 0 | 0.10 mW |
| `quadrature` (trim_search) | 37 | 0 | 0.07 mW |
| `detect` (lock_detect) | 11 | 0 | 0.02 mW |

The searches already stop switching when they are idle, so stopping them saves nothing. The fix is to stop their clocks. A kit clock gate (`sky130_fd_sc_hd__dlclkp`) ahead of `measure`, `scale`, `band` and `quadrature`, enabled only in their own states and for the cycle that starts them, and one ahead of the writable fields of `registers`, enabled by an APB write, would stop about 480 of the idle registers. Their flip-flops take 0.97 mW, and by their share of the sinks about 1.1 mW of the tree feeds them, so the saving is up to about 2 mW and the logic would draw about 1.1 mW. That is an estimate until the flow bench runs on the gated design. The enables must be timed against the clock in the SDC, and clock tree synthesis must see the gates as gates.

The pipelined logic that followed has 748 registers and read 3.37 mW in the same bench at commit f26d66f (1.64 mW clock tree with its dummy loads, 1.56 mW sequential, 0.16 mW combinational).

## Fix

Seven kit clock gates now stop 552 of the 748 registers in LOCK: those of `band`, `quadrature`, `measure` and its divider, `scale` and `registers`, and 71 of thiquad_ctrl's own in the sequencer, the kicks, the hand-over wait and the baseline fill. The Clock gates section of the sequencer note lists their enables, and a SAT proof per gate shows that each covers every cycle in which a register behind it can change. Clock tree synthesis sees each gate as a sink of `clk` and builds a tree behind it, and the SDC keeps a single clock through the gates.

The flow bench at commit 07ec564 reads 1.10 mW in LOCK: 0.51 mW clock, of which 0.48 mW is the tree, 0.44 mW sequential and 0.15 mW combinational. Every gated block now draws about 1 to 3 µW, its gate's own. Setup slack is +0.90 ns at the slow corner and hold slack +0.16 ns at the fast corner, with 0 route violations, and the gates' enable checks have at least +5.74 ns setup and +0.68 ns hold. Mended.

