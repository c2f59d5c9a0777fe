#!/usr/bin/env python3
import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import latch_values  # noqa: E402
import spicerun  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import phasor  # noqa: E402

LIMITS = spicerun.ROOT / "signoff/divider.limits.toml"
SCHEMATIC = spicerun.ROOT / "build/netlist/divider.spice"
FOLDER = spicerun.ROOT / "build/divider-lr"
PLOT = spicerun.ROOT / "doc/plots/divider_lr.png"
CORNERS = ("tt", "ss")

# SEARCH
INPUT_GHZ = (0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 3.0)
LOWEST_VPP = 0.1
HIGHEST_VPP = 1.2
BISECTIONS = 5                 # geometric: 8.1 % steps
WORKERS = 4                    # the machine's other half stays free

# PREDICTION
PREDICTION_POINTS = 400
PLOT_GHZ = (0.15, 20.0)
STYLES = {"tt": ("tab:blue", "o"), "ss": ("tab:red", "s")}
LARGE, SMALL = "large-signal", "small-signal"
MODEL_LINES = {LARGE: {"ls": "-", "lw": 1.0}, SMALL: {"ls": "--", "lw": 0.8, "alpha": 0.7}}


# CORNERS
def corner_settings(name, limits=LIMITS):
    """One [[corner]] of the limits file: name, process, vdd and temp."""
    with open(limits, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    found = [entry for entry in corners if entry.get("name") == name]
    if len(found) != 1:
        raise divider.MeasurementError(f"{limits} has {len(found)} corners named {name!r}")
    settings = found[0]
    missing = [key for key in ("process", "vdd", "temp") if key not in settings]
    if missing:
        raise divider.MeasurementError(f"corner {name} in {limits} has no {', '.join(missing)}")
    return settings


def corner_environment(settings):
    """The variables that spicerun.corner() reads, so header_lines gives the kit library at this corner."""
    return {"SIGNOFF_CORNER": settings["name"], "SIGNOFF_PROCESS": settings["process"],
            "SIGNOFF_VDD": str(float(settings["vdd"])), "SIGNOFF_TEMP": str(float(settings["temp"]))}


def enter_corner(settings):
    # A run started by signoff would hand its own netlists to header_lines, so they are dropped here.
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        os.environ.pop(name, None)
    os.environ.update(corner_environment(settings))


def required_band(limits=LIMITS):
    """The locked input range that rows divider_low and divider_high ask for, in GHz."""
    with open(limits, "rb") as file:
        specs = {spec.get("name"): spec for spec in tomllib.load(file).get("spec", [])}
    try:
        return float(specs["divider_low"]["max"]), float(specs["divider_high"]["min"])
    except KeyError as error:
        raise divider.MeasurementError(f"{limits} has no {error} for the divider's locked range") from None


# NETLISTS
def subckt_ports(text, name="divider"):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if not found:
        raise divider.MeasurementError(f"no .subckt {name} in the netlist")
    return [word.lower() for word in found[1].split() if "=" not in word]


def netlist_source(text):
    """Whether a divider netlist is xschem's schematic one or signoff's extraction."""
    first = text.lstrip().split("\n", 1)[0].lower()
    if "extracted" in first:
        return "extracted layout"
    if first.startswith("** sch_path:"):
        return "schematic"
    raise divider.MeasurementError(f"cannot tell a schematic from an extracted netlist by its first line: {first[:60]!r}")


def checked_netlist(path, schematic=SCHEMATIC):
    """The netlist's source; it must define the divider with the schematic's ports in their order."""
    path, schematic = Path(path), Path(schematic)
    for file in (path, schematic):
        if not file.is_file():
            raise divider.MeasurementError(f"{file} does not exist")
    text = path.read_text()
    ports, wanted = subckt_ports(text), subckt_ports(schematic.read_text())
    if ports != wanted:
        raise divider.MeasurementError(f"{path}: divider ports {' '.join(ports)}, the schematic's are {' '.join(wanted)}")
    return netlist_source(text)


# SENSITIVITY
def minimum_swing(locks, low=LOWEST_VPP, high=HIGHEST_VPP, bisections=BISECTIONS):
    """Smallest differential swing seen to divide, bisecting geometrically between low and high.

    Returns None when no probe divides and high does not either. When every probe divides, the
    answer is the lowest probe, one step above low."""
    if not (0 < low < high) or bisections < 1:
        raise ValueError(f"the search needs 0 < low < high and a bisection, not {low}, {high}, {bisections}")
    failing, top, good = low, high, None
    for _ in range(bisections):
        middle = math.sqrt(failing * top)
        if locks(middle):
            top = good = middle
        else:
            failing = middle
    if good is None and locks(high):
        good = high
    return good


def lowest_probe(low=LOWEST_VPP, high=HIGHEST_VPP, bisections=BISECTIONS):
    """The last probe of a search in which every probe divides."""
    return low * (high / low) ** (0.5 ** bisections)


def search_point(job):
    """Minimum swing at one corner and input frequency, a folder a probe."""
    settings, netlist, ghz, folder = job
    enter_corner(settings)
    runs = []

    def locks(vpp):
        bench = divider.Bench(folder / f"{vpp:.4f}vpp", swing_pp=vpp, netlist=netlist)
        runs.append(vpp)
        return bench.locks(ghz)

    return settings["name"], ghz, minimum_swing(locks), len(runs)


# PHASOR PREDICTION
def phasor_values(job):
    """The loaded node's CL, the small-signal Point at the clocks' common mode and the running
    divider's Effective values, all from the simulated netlist."""
    settings, netlist, folder = job
    enter_corner(settings)
    probe = latch_values.Probe(folder, netlist)
    cl, _, point = probe.node_capacitance()
    effective, _ = probe.running_values(cl)
    return settings["name"], point, effective


def predicted_edges(point, eta, reference_vpp, swings_vpp, injection=None):
    """(swing, lowest input Hz, highest input Hz) where the phasor model has a range.

    eta, and the injected current per volt of output where it is given (else the letter's
    gm1 eta / 4), are taken in proportion to the swing from their values at reference_vpp, and
    swings whose eta would pass phasor.ETA_MAX are left out."""
    values = {"gm1": point.gm1, "gm5": point.gm5, "ro": point.ro, "cl": point.cl, "eta": eta, "reference_vpp": reference_vpp}
    if injection is not None:
        values["injection"] = injection
    bad = [name for name, value in values.items() if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0)]
    if bad or eta > phasor.ETA_MAX:
        raise ValueError(f"the prediction needs positive finite values and eta up to {phasor.ETA_MAX}: {bad or eta}")
    swings_vpp = np.asarray(swings_vpp, float)
    if swings_vpp.ndim != 1 or not np.all(swings_vpp > 0):
        raise ValueError("the swings must be a flat list of positive numbers")
    if injection is None:
        injection = phasor.injection_radius(point.gm1, eta)
    rows = []
    for vpp in swings_vpp:
        scale = vpp / reference_vpp
        if eta * scale > phasor.ETA_MAX:
            continue
        try:
            found = phasor.range_for_injection(point.gm1, point.gm5, point.ro, point.cl, injection * scale)
        except ValueError:  # inputs are checked above, so this is the NSOM case with too little injection
            continue
        rows.append((float(vpp), found.input_low_hz, found.input_high_hz))
    return rows


def needed_injection(point, input_hz):
    """Injected current per volt of output that the model needs to divide at input_hz: the distance
    from the circle's centre (gm5, gm1) to the tank's admittance 1/RO + j omega CL."""
    omega = 2 * math.pi * input_hz / 2
    return abs(complex(1 / point.ro - point.gm5, omega * point.cl - point.gm1))


def least_swing(point, injection, reference_vpp):
    """(swing, input Hz) where the model's range opens, with the injection in proportion to the swing;
    None when the latch is in SOM."""
    tip = phasor.least_injection(point.gm1, point.gm5, point.ro, point.cl)
    if tip is None:
        return None
    needed, output_hz = tip
    return reference_vpp * needed / injection, 2 * output_hz


# REPORT
def table_lines(results, corners):
    def text(vpp):
        if vpp is None:
            return f"> {HIGHEST_VPP}"
        return f"{'<= ' if vpp <= lowest_probe() * (1 + 1e-9) else ''}{vpp:.3f}"

    lines = [f"{'input_ghz':>9}" + "".join(f"  {name + '_min_vpp':>12}" for name in corners)]
    for ghz in sorted({ghz for _, ghz in results}):
        lines.append(f"{ghz:9.3f}" + "".join(f"  {text(results[(name, ghz)]):>12}" for name in corners))
    return lines


def write_csv(path, results):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "input_ghz", "min_vpp"])
        for (name, ghz), vpp in sorted(results.items()):
            writer.writerow([name, ghz, "" if vpp is None else f"{vpp:.4f}"])


def write_model_csv(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "values", "gm1_s", "gm5_s", "ro_ohm", "cl_f", "eta", "injection_s", "least_vpp", "least_vpp_input_ghz"])
        writer.writerows(rows)


def draw(results, predictions, corners, source, run, band):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axvspan(*band, color="0.88", lw=0, label=f"locked range asked of the divider ({band[0]} to {band[1]} GHz)")
    axes.axhline(divider.SWING_DIFF_PP, color="0.5", ls=":", lw=0.8, label=f"divider bench stimulus ({divider.SWING_DIFF_PP} Vpp)")
    for name in corners:
        color, marker = STYLES.get(name, ("k", "^"))
        points = sorted((ghz, vpp) for (corner, ghz), vpp in results.items() if corner == name)
        divided = [(ghz, vpp) for ghz, vpp in points if vpp is not None]
        if divided:
            axes.plot(*zip(*divided), color=color, marker=marker, ms=5, lw=1.2, label=f"{name}: simulated, {source}")
        failed = [ghz for ghz, vpp in points if vpp is None]
        if failed:
            axes.plot(failed, [HIGHEST_VPP * 1.04] * len(failed), ls="none", color=color, marker="x", ms=7,
                      label=f"{name}: no division at {HIGHEST_VPP} Vpp")

        # predicted regions, clipped to the plot
        for model, rows in predictions[name].items():
            if not rows:
                continue
            swings, lows, highs = (np.array(column) for column in zip(*rows))
            lows, highs = np.clip(lows / 1e9, *PLOT_GHZ), np.clip(highs / 1e9, *PLOT_GHZ)
            outline = np.concatenate([lows[::-1], highs]), np.concatenate([swings[::-1], swings])
            if model == LARGE:
                axes.fill(*outline, color=color, alpha=0.08, lw=0)
            axes.plot(*outline, color=color, **MODEL_LINES[model], label=f"{name}: phasor model, {model} values")
    axes.set_xscale("log")
    axes.set_xlim(*PLOT_GHZ)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xticks([0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20])
    axes.set_ylim(0, HIGHEST_VPP * 1.15)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("smallest differential sine that divides (Vpp)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Divider sensitivity, {run}: simulated on the {source} netlist\n"
                   f"phasor model with the loaded node's CL, large-signal values from the divider at"
                   f" {latch_values.RUN_GHZ:g} GHz and {divider.SWING_DIFF_PP} Vpp\n"
                   f"injection in proportion to the swing, eta up to {phasor.ETA_MAX:g}", fontsize=8)
    figure.tight_layout()
    return figure


def plot(results, predictions, corners, source, run, out, band):
    figure = draw(results, predictions, corners, source, run, band)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return out


def main():
    parser = argparse.ArgumentParser(description="Divider sensitivity curve against the phasor model's locking range")
    parser.add_argument("netlist", help="divider netlist to simulate, schematic or extracted")
    parser.add_argument("--corner", action="append", help=f"corner of {LIMITS.name}; default {' and '.join(CORNERS)}")
    parser.add_argument("--out", default=str(PLOT))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--run", default="benches/divider_lr.py", help="the run named in the plot's title")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        help=f"simulations at once, at most {WORKERS}")
    args = parser.parse_args()
    started = time.process_time()

    netlist = Path(args.netlist).resolve()
    source = checked_netlist(netlist)
    corners = args.corner or list(CORNERS)
    settings = [corner_settings(name) for name in corners]
    band = required_band()
    folder = Path(args.folder).resolve()
    for name in [*corners, "netlists"]:
        shutil.rmtree(folder / name, ignore_errors=True)

    # NETLIST COPIES
    # Every run reads copies taken here, so a netlist rebuilt during the sweep cannot mix two versions.
    copies = folder / "netlists"
    copies.mkdir(parents=True)
    simulated, schematic = copies / "simulated.spice", copies / "schematic.spice"
    shutil.copyfile(netlist, simulated)
    shutil.copyfile(SCHEMATIC, schematic)
    checked_netlist(simulated, schematic)
    for file in (simulated, schematic):
        print(f"{file}: sha256 {hashlib.sha256(file.read_bytes()).hexdigest()[:12]}")

    # SIMULATIONS
    searches = [(entry, simulated, ghz, folder / entry["name"] / f"{ghz:.3f}ghz") for entry in settings for ghz in INPUT_GHZ]
    models = [(entry, simulated, folder / entry["name"] / "phasor") for entry in settings]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        try:
            modelled = [pool.submit(phasor_values, job) for job in models]
            searched = [pool.submit(search_point, job) for job in searches]
            values = {name: (point, effective) for name, point, effective in (future.result() for future in modelled)}
            found = [future.result() for future in searched]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    results = {(name, ghz): vpp for name, ghz, vpp, _ in found}
    runs = sum(count for *_, count in found) + 2 * len(models)

    # PREDICTION
    # Both models take the same CL and eta, so they differ only in gm1, gm5, RO and the injection.
    swings = np.geomspace(LOWEST_VPP, HIGHEST_VPP, PREDICTION_POINTS)
    reference = divider.SWING_DIFF_PP
    predictions, rows = {}, []
    for name in corners:
        point, effective = values[name]
        models = {LARGE: (effective, effective.injected), SMALL: (point, phasor.injection_radius(point.gm1, effective.eta))}
        predictions[name] = {model: predicted_edges(values_, effective.eta, reference, swings, injection)
                             for model, (values_, injection) in models.items()}
        print(f"{name}: CL = {effective.cl * 1e15:.2f} fF (loaded node, AC at {latch_values.RUN_GHZ / 2:g} GHz), from the running"
              f" divider's currents {effective.run_capacitance * 1e15:.2f} fF; eta = {effective.eta:.3f},"
              f" Idc = {effective.idc * 1e6:.1f} uA, |V_O| = {effective.output_volts:.3f} V at {latch_values.RUN_GHZ:g} GHz, {reference} Vpp")
        print(f"{name}: injection {effective.injected * 1e6:.1f} uS measured (I_Db), {effective.letter_injection * 1e6:.1f} uS"
              f" as gm1 eta / 4, {effective.clock_driven * 1e6:.1f} uS with the load's clock-driven current;"
              f" the model needs {needed_injection(effective, latch_values.RUN_GHZ * 1e9) * 1e6:.1f} uS to divide"
              f" at {latch_values.RUN_GHZ:g} GHz")
        for model, (values_, injection) in models.items():
            tip = least_swing(values_, injection, reference)
            text = "none (SOM)" if tip is None else f"{tip[0]:.3f} Vpp at {tip[1] / 1e9:.2f} GHz (eta {effective.eta * tip[0] / reference:.2f})"
            print(f"{name}: {model}: gm1 = {values_.gm1 * 1e6:.1f} uS, gm5 = {values_.gm5 * 1e6:.2f} uS, RO = {values_.ro / 1e3:.2f} kohm,"
                  f" gm5 RO = {values_.gm5_ro:.3f}, injection {injection * 1e6:.1f} uS; least swing {text}")
            rows.append([name, model, values_.gm1, values_.gm5, values_.ro, values_.cl, effective.eta, injection,
                         *(("", "") if tip is None else (f"{tip[0]:.4f}", f"{tip[1] / 1e9:.4f}"))])
            if not predictions[name][model]:
                print(f"{name}: {model}: no locking range up to {HIGHEST_VPP} Vpp and eta {phasor.ETA_MAX:g}")

    # REPORT
    print(f"divided from the {source} netlist {netlist}:")
    print("\n".join(table_lines(results, corners)))
    for (name, ghz), vpp in sorted(results.items()):
        if vpp is None:
            print(f"{name}: no division at {ghz} GHz even at {HIGHEST_VPP} Vpp")
    write_csv(folder / "sensitivity.csv", results)
    write_model_csv(folder / "phasor_values.csv", rows)
    print(f"wrote {plot(results, predictions, corners, source, args.run, args.out, band)}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"runs = {runs}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"divider-lr failed: {error}", file=sys.stderr)
        sys.exit(1)
