#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

SWEEP_FINE = (0, 32, 64, 96, 128, 160, 192, 224, 255)
NEIGHBOURS = (-1, 0, 1)  # the band nearest 1.2 GHz and one either side


# BOW

def bow(fine, hz):
    """Each point's distance above the straight line through the band's two end points, as a share of
    the line's frequency there. The ends must be among the points."""
    fine = np.asarray(fine, float)
    hz = np.asarray(hz, float)
    if fine.shape != hz.shape or fine.size < 3 or np.any(hz <= 0):
        raise dco.MeasurementError("a bow needs three or more points with positive frequencies")
    order = np.argsort(fine)
    fine, hz = fine[order], hz[order]
    if fine[0] != 0 or fine[-1] != dco.FINE_TOP or np.any(np.diff(fine) <= 0):
        raise dco.MeasurementError(f"the points must run from fine 0 to {dco.FINE_TOP} without repeats")
    line = hz[0] + (hz[-1] - hz[0]) * fine / dco.FINE_TOP
    return fine, hz / line - 1


def sweep_bands(near_coarse):
    return [c for c in (near_coarse + step for step in NEIGHBOURS) if 0 <= c <= dco.COARSE_TOP]


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Settled DCO frequency across the fine code, near 1.2 GHz")
    parser.add_argument("--folder", default=None)
    options = parser.parse_args()
    start = time.process_time()
    corner = spicerun.corner()
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/dco-sweep/{corner['name']}")
    folder.mkdir(parents=True, exist_ok=True)

    # The calibrated DAC model picks the band and sizes each run; every plotted point is simulated
    model, known = dco.calibration(folder, corner)
    estimated = {c: tuple(dco.model_hz(c, f, model) for f in (0, dco.FINE_TOP)) for c in range(dco.COARSE_TOP + 1)}
    near_coarse, _ = dco.nearest_code(estimated)
    points = [(c, f) for c in sweep_bands(near_coarse) for f in SWEEP_FINE]
    expected = [dco.model_hz(c, f, model) for c, f in points]
    found = dco.simulate_settled(points, expected, folder, "sweep", corner, dco.STEP_SETTLE, known=known)
    dco.write_csv(folder / f"dco_sweep_{corner['name']}.csv", dict(zip(points, found)))

    for coarse in sweep_bands(near_coarse):
        fine = [f for c, f in points if c == coarse]
        hz = [point.hz for (c, _), point in zip(points, found) if c == coarse]
        _, above = bow(fine, hz)
        print(f"bow_coarse{coarse}_pct = {100 * float(np.max(above)):.3f}")
    print(f"near_coarse = {near_coarse}")
    print(f"cpu_s = {time.process_time() - start + dco.children_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, dco.MeasurementError, ValueError, OSError) as error:
        print(f"dco_sweep: {error}", file=sys.stderr)
        sys.exit(1)
