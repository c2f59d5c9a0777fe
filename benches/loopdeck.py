"""ngspice decks of the closed loop: the settling run on bench models and the transistor runs."""

from pathlib import Path

import spicerun

ROOT = spicerun.ROOT
COSIM = ROOT / "build/rtl/thiquad_cosim"
BENCH_MODELS = ROOT / "benches/models/bench_models.spice"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"

# Logic interface, in the d_cosim vector order (MSB first)
# XSPICE reads brackets as vectors, so the deck's bus nodes are named without them
LOGIC_IN = ["rst_n", "clk_logic", "fb", "qdec"] + [f"tdc_q{k}" for k in range(15, -1, -1)]
LOGIC_OUT = (["en"] + [f"c{k}" for k in range(4, -1, -1)] + [f"f{k}" for k in range(7, -1, -1)]
             + [f"t{k}" for k in range(7, -1, -1)] + ["chop"] + [f"m{k}" for k in range(3, -1, -1)] + ["lock"])
TOP_PORTS = (["vdd", "0", "ref_in", "out_i", "out_q", "en_tied"] + [f"c{k}" for k in range(4, -1, -1)]
             + [f"f{k}" for k in range(7, -1, -1)] + [f"t{k}" for k in range(7, -1, -1)]
             + [f"m{k}" for k in range(3, -1, -1)] + ["chop", "clk_logic", "fb"]
             + [f"tdc_q{k}" for k in range(15, -1, -1)] + ["qdec"])
TDC_OUTPUTS = " ".join(f"tdc_q{k}" for k in range(15, -1, -1))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def preset_levels(setup, vdd):
    """Voltage of every code net at the preset codes, for the operating point. The modulus nets are left
    to the logic: with m[2] high the feedback divider's DC solution does not converge, so the operating
    point is taken at M = 8 and the logic sets M from its first event."""
    words = {"c": (setup["coarse"], 5), "f": (setup["fine"], 8), "t": (setup["trim"], 8)}
    levels = {}
    for prefix, (value, width) in words.items():
        if not 0 <= value < 1 << width:
            raise ValueError(f"preset {prefix} code {value} does not fit {width} bits")
        for k, bit in zip(range(width - 1, -1, -1), bits(value, width)):
            levels[f"{prefix}{k}"] = vdd * bit
    levels["chop"] = 0.0
    return levels


# LOGIC
def logic_lines(setup, vdd):
    """The RTL through d_cosim, with explicit bridge delays, driving kit inverters as its output cells would."""
    plusargs = " ".join(f'"+{name}={value}"' for name, value in (
        ("coarse", setup["coarse"]), ("fine", setup["fine"]), ("fraction", setup.get("fraction", 0)),
        ("trim", setup["trim"]),
        ("m", setup["m"]), ("k", round(setup["k"] * 256))))
    digital_in = " ".join(f"d_{name}" for name in LOGIC_IN)
    digital_out = " ".join(f"~do_{name}" for name in LOGIC_OUT)
    lines = [
        "* LOGIC",
        f"vlogic vdd_logic 0 {vdd}",
        f"vreset rst_n 0 pwl(0 0 100p 0 200p {vdd})",
        "abridge_in [" + " ".join(LOGIC_IN) + f"] [{digital_in}] bridge_in",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{COSIM}" {plusargs}]',
        "abridge_out [" + " ".join(f"do_{name}" for name in LOGIC_OUT) + "] ["
        + " ".join(f"da_{name}" for name in LOGIC_OUT) + "] bridge_out",
    ]
    # en goes to a spare net: the runs start with the bias settled and en tied high
    nets = {name: ("en_logic" if name == "en" else name) for name in LOGIC_OUT}
    lines += [f"xcell_{index} da_{name} 0 0 vdd_logic vdd_logic {nets[name]} {KIT_INVERTER}"
              for index, name in enumerate(LOGIC_OUT)]
    lines += [
        f".model bridge_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p input_load=1e-15",
    ]
    return lines


def reference_lines(vdd, delay):
    return [
        "* REFERENCE THROUGH 50 OHM AND THE PAD",
        f"vref ref_source 0 pulse(0 {vdd} {delay:.6e} 1n 1n 9n 20n)",
        "rref ref_source ref_in 50",
        "cpad ref_in 0 2p",
    ]


def control_lines(step, stop, record, max_step, waves, options=""):
    return [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        *([options] if options else []),
        "save " + " ".join(record),
        f"tran {step:.4e} {stop:.6e} 0 {max_step:.4e}",
        f"wrdata {waves} " + " ".join(record),
        ".endc",
        ".end",
    ]


def placed_control_lines(step, stop, record, max_step, placement, vdd, waves, options="", hold=None):
    """The run stops once the feedback has given its third edge, places the reference against the
    feedback edges of the same run, and goes on. The reference's first edge reaches the TDC's start
    `lead` ahead of the first feedback edge that leaves it at least 2 ns after the stop.

    With `hold`, the run ends `hold` seconds after the lock flag rises, or at `stop` if it never does."""
    finish = ["resume"] if hold is None else [
        # RUN ON UNTIL LOCK, THEN HOLD
        f"stop when v(lock) > {0.5 * vdd}",
        "resume",
        "let lock_rose = time[length(time) - 1]",
        f"if lock_rose < {stop - 1e-9:.6e}",
        "echo lock rose at $&lock_rose",
        f"let hold_end = lock_rose + {hold:.6e}",
        "delete all",
        "stop when time > $&hold_end",
        "resume",
        "end",
    ]
    return [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        *([options] if options else []),
        "save " + " ".join(record),
        f"stop when time > {placement['at']:.6e}",
        f"tran {step:.4e} {stop:.6e} 0 {max_step:.4e}",
        # REFERENCE PLACEMENT
        f"meas tran fb_before when v(fb)={0.5 * vdd} rise=2",
        f"meas tran fb_last when v(fb)={0.5 * vdd} rise=3",
        "let fb_period = fb_last - fb_before",
        f"let ref_shift = {placement['lead']:.6e} + {placement['ref_delay']:.6e} + 0.5n",
        f"let periods_ahead = ceil(({placement['at']:.6e} + 2n - fb_last + ref_shift) / fb_period)",
        "let ref_edge = fb_last + periods_ahead * fb_period - ref_shift",
        "echo placement fb_last $&fb_last fb_period $&fb_period ref_edge $&ref_edge",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_edge 1n 1n 9n 20n ]",
        "delete all",
        *finish,
        "rusage all",
        f"wrdata {waves} " + " ".join(record),
        ".endc",
        ".end",
    ]


# SETTLING RUN ON BENCH MODELS
def dco_model_lines(setup, vdd):
    """Code nets to the event-driven DCO, divider and feedback divider models of the corner."""
    low = ", ".join(f"{coarse}, {hz / 1e9:.9f}" for coarse, hz in enumerate(setup["band_low_hz"]))
    high = ", ".join(f"{coarse}, {hz / 1e9:.9f}" for coarse, hz in enumerate(setup["band_high_hz"]))
    half = 0.5 * vdd
    coarse = " + ".join(f"{1 << k}*u(v(c{k})-{half})" for k in range(4, -1, -1))
    fine = " + ".join(f"{1 << k}*u(v(f{k})-{half})" for k in range(7, -1, -1))
    m = setup["m"]
    return [
        "* BENCH MODELS OF THE DCO, DIVIDER AND FEEDBACK DIVIDER, FITTED TO THE CORNER'S DCO BENCH",
        f"bcoarse coarse_code 0 v = {coarse}",
        f"bfine fine_code 0 v = {fine}",
        f"bdco dco_ghz 0 v = pwl(v(coarse_code), {low}) + (pwl(v(coarse_code), {high}) - pwl(v(coarse_code), {low})) * v(fine_code) / 255 - 0.1",
        f"xmodels dco_ghz fb vdd_logic divider_chain_model modulus={m} swallow={(m - 8) >> 2 & 1} delay={setup['model_delay']:.4e} vhigh={vdd}",
    ]


# Default tolerances: against reltol=1e-4 and trtol=1 they move the start error by about a picosecond
# and the first fifteen errors by at most 3 ps, at half the cost.
SETTLING_OPTIONS = ""


def settling_max_step(setup):
    """The models only move at code changes and edges, so the step is set by the TDC and by the DCO
    model's phase integration, which needs a point every 0.4 of a DCO period."""
    return min(0.4 / (setup["n"] * 50e6), 0.3e-9)


def settling_deck(setup, vdd, stop, record, placement, waves):
    lines = ["* thiquad settling run: bench models of the oscillator and dividers, transistor TDC and reference buffer",
             *spicerun.header_lines(), f".include {BENCH_MODELS}"]
    lines += spicerun.kit_cells([KIT_INVERTER, "sky130_fd_sc_hd__inv_2"], lines)
    lines += [
        "* SUPPLY",
        f"vsupply vdd 0 {vdd}",
        *reference_lines(vdd, 1.0),
        "* TRANSISTOR BLOCKS",
        "xrefbuf vdd 0 ref_in ref clk_logic refbuf",
        f"xtdc vdd 0 ref fb {TDC_OUTPUTS} tdc",
        "vqdec qdec 0 0",
        *dco_model_lines(setup, vdd),
        *logic_lines(setup, vdd),
    ]
    lines += placed_control_lines(2e-12, stop, record, settling_max_step(setup), placement, vdd, waves,
                                  SETTLING_OPTIONS)
    return "\n".join(lines) + "\n"


# TRANSISTOR RUNS
# The logic's XSPICE devices make ngspice lower trtol from 7 to 1. The truncation error then cuts the
# step below its maximum at every ring, divider and buffer edge and rejects one point in four, which
# nearly doubles the points of the ten-cycle run, and the tt ring still ran 0.05 % slow against a run at
# 4 ps. The transistor runs take trtol 2, as the DCO bench does. At 7 the step stays at its maximum,
# but the ff ring ran 0.1 % fast and the ten cycles corrected the wrong way (design failure notes on
# the loop's CPU).
TRANSISTOR_OPTIONS = "set xtrtol=2"


def transistor_deck(setup, vdd, stop, record, placement, waves, hold=None):
    """The analog top and the logic, from the operating point with en tied high and the preset codes."""
    levels = preset_levels(setup, vdd)
    lines = ["* thiquad closed loop on transistors", *spicerun.header_lines()]
    lines += [f".include {path}" for path in (ROOT / "spice/fbdiv.spice", ROOT / "spice/thiquad.spice",
                                              ROOT / "benches/spine.spice")]
    lines += spicerun.kit_cells([KIT_INVERTER, "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__conb_1"], lines)
    lines += [
        "* SUPPLY",
        f"vsupply vdd 0 {vdd}",
        *reference_lines(vdd, 1.0),
        "* ANALOG TOP, SPINE LOADS AND EN",
        "xtop " + " ".join(TOP_PORTS) + " thiquad",
        "xspine_i out_i spine",
        "xspine_q out_q spine",
        "xtie 0 0 vdd_logic vdd_logic en_tied en_low sky130_fd_sc_hd__conb_1",
        *logic_lines(setup, vdd),
        "* OPERATING POINT",
        "* The code nets hold the preset codes at the operating point. The logic drives the same codes",
        "* from its first event, so the release at the start of the run is a short glitch at most.",
        ".ic " + " ".join(f"v({name})={level:g}" for name, level in levels.items()),
        "* One ring node is held at the supply at the operating point, so the ring starts at once; held",
        "* low instead, gmin and source stepping failed at ss and the transient operating point ran on",
        "* for over an hour. The feedback divider's input is held low: the divider's outputs rest at their",
        "* symmetric point there, and the TSPC cells have no DC solution with their clock at the output",
        "* buffer's trip point.",
        f".ic v(xtop.ring)={vdd:g} v(xtop.fbtap)=0",
        "* A 10 Gohm shunt on every node, at most 0.19 nA a node, well below the devices' leakage. The",
        "* operating point converges without it at tt, ss and ff, but the ss run of CI without it had not",
        "* ended after 47 CPU-minutes, where the same deck with it takes about 7.",
        ".options rshunt=1e10",
        "* KLU takes a quarter off the run, with the same counts, corrections and power.",
        ".options klu",
    ]
    for node, value in setup.get("nodesets", {}).items():
        lines.append(f".nodeset v({node})={value:g}")
    step = 1 / (setup["n"] * 50e6 * setup["steps_per_cycle"])
    lines += placed_control_lines(step, stop, record, step, placement, vdd, waves, TRANSISTOR_OPTIONS, hold=hold)
    return "\n".join(lines) + "\n"


def reference_deck(setup, vdd, stop, record, waves):
    """The reference buffer alone with its real loads, for the delay from ref_in to the TDC's start."""
    lines = ["* reference buffer delay", *spicerun.header_lines(),
             f"vsupply vdd 0 {vdd}", *reference_lines(vdd, 2e-9),
             "xrefbuf vdd 0 ref_in ref clk_logic refbuf",
             f"xtdc vdd 0 ref fb {TDC_OUTPUTS} tdc",
             "vfb fb 0 0"]
    lines += control_lines(2e-12, stop, record, settling_max_step(setup), waves, SETTLING_OPTIONS)
    return "\n".join(lines) + "\n"


def write(path, text):
    Path(path).write_text(text)
    return path
