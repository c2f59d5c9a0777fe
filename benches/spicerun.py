"""Running ngspice decks and reading their results, for the Thiquad benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff gives, or the typical one outside signoff."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def header_lines(cells=None, netlists=None):
    """Models and cells: signoff's files when it runs the bench, else the kit's library and the named cells' netlists.

    netlists maps a cell to a netlist that stands in for its schematic one, such as an extracted layout."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        if netlists:
            raise SimulationError(f"signoff gives the netlists, so {', '.join(netlists)} cannot be swapped in")
        # A configuration of one drawn block lists that block alone, so the bench's loads come from their schematics
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
        loads = [ROOT / f"build/netlist/{cell}.spice" for cell in cells or () if cell.lower() not in defined]
        return [f".include {header}", f".include {netlist}", *[f".include {path}" for path in loads]]
    here = corner()
    lines = [f".lib {KIT_LIB} {here['process']}", f".temp {here['temp']}", f".param vdd={here['vdd']}"]
    paths = sorted((ROOT / "build/netlist").glob("*.spice")) if cells is None else [ROOT / f"build/netlist/{cell}.spice" for cell in cells]
    if netlists:
        unknown = set(netlists) - {path.stem for path in paths}
        if unknown:
            raise SimulationError(f"no schematic netlist of {', '.join(sorted(unknown))} to swap for")
        paths = [Path(netlists.get(path.stem, path)).resolve() for path in paths]
    lines += [f".include {path}" for path in paths]
    return lines


def kit_cells(names, lines):
    """The kit's standard-cell subcircuits that a deck uses and its included files don't define."""
    defined = set()
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).exists():
            defined |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(words[1]).read_text())}
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
        if not match:
            raise SimulationError(f"{name} is not in the kit's standard cells")
        parts.append(match[0])
    return parts


def environment():
    """ngspice's environment: signoff's start-up file under signoff, else one of ours with the kit's settings.

    Without ngbehavior=hsa the kit's multi-finger devices get the wrong width a finger, so a deck run
    outside signoff must start from the same settings as signoff gives its benches.
    """
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    folder = ROOT / "build/spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run(deck, folder, name):
    """Run one deck in batch mode; return its output. Any ngspice error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment())
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|fatal|no convergence|timestep too small|failed!", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed: {(bad or [log[-400:]])[0]}")
    return log


def measures(log):
    """The 'name = value' lines of a log, by name (the last one wins)."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})", log):
        found[name.lower()] = float(value)
    return found


# rusage lines of a transient, by the names the benches print
SOLVER_COUNTS = {"Transient timepoints": "timepoints", "Accepted timepoints": "accepted",
                 "Rejected timepoints": "rejected", "Transient iterations": "iterations"}


def solver_counts(log):
    """Time points and Newton iterations of the one transient whose rusage a log holds.

    A log with none of the lines, or with one of them twice or unreadable, is refused."""
    counts = {}
    for line, name in SOLVER_COUNTS.items():
        found = re.findall(rf"(?m)^{line}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise SimulationError(f"the log holds {len(found)} readable '{line}' lines, one wanted")
        counts[name] = int(found[0])
    if counts["accepted"] + counts["rejected"] != counts["timepoints"] or counts["iterations"] < counts["accepted"]:
        raise SimulationError(f"the solver counts do not add up: {counts}")
    counts["iterations_per_point"] = counts["iterations"] / counts["accepted"]
    return counts


def read_wrdata(path, columns):
    """A wrdata file of `columns` vectors: a time array and one array a vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, voltage, level, rising=True):
    """Times where the waveform crosses the level in one direction, by linear interpolation."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.size < 2 or time.size != voltage.size:
        raise ValueError("a waveform needs matching time and voltage arrays of two points or more")
    above = voltage >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
