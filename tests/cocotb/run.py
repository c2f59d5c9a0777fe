"""Build the control logic for cocotb and run its cases in a folder; the verdict of every case."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import cases  # noqa: E402

RTL = ["clock_gate", "tdc_decode", "unwrap", "phase_detect", "pi_filter", "sigma_delta", "lock_detect", "gain_scale",
       "ratio_divide", "band_search", "gain_measure", "trim_search", "regs", "thiquad_ctrl"]


class CaseError(RuntimeError):
    """The simulation did not run to its end, or left no readable verdict."""


def sources(root=ROOT):
    return [HERE / "cocotb_top.sv"] + [root / f"rtl/{name}.sv" for name in RTL]


def run(folder, module="sequencer_cases", testcase=None, extra_env=None, root=ROOT):
    """Build in folder/build, run the module there, and return {case: passed} from its results."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    (folder / "cases.jsonl").unlink(missing_ok=True)
    runner = get_runner("icarus")
    log = folder / "sim.log"
    try:
        runner.build(sources=sources(root), hdl_toplevel="cocotb_top", build_dir=folder / "build",
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        path = os.pathsep.join([str(HERE), str(root), str(root / "tests/cases")])
        environment = {"PYTHONPATH": path, "THIQUAD_CASE_DIR": str(folder), **(extra_env or {})}
        runner.test(test_module=module, hdl_toplevel="cocotb_top", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), testcase=testcase,
                    extra_env=environment, seed=1, log_file=log)
    except SystemExit as stop:
        raise CaseError(f"cocotb stopped with {stop.code}; see {log}") from None
    except Exception as error:       # a failed build or a simulator crash
        if not results.exists():
            raise CaseError(f"the simulation did not run: {error}; see {log}") from error
    return verdicts(results)


def verdicts(results):
    """{case: passed} from a JUnit results file; a missing or garbled file raises."""
    if not Path(results).exists():
        raise CaseError(f"{results} is missing")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise CaseError(f"{results} cannot be read: {error}") from error
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise CaseError(f"{results} has a case without a name")
        bad = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found[name] = not (bad or skipped)
    if not found:
        raise CaseError(f"{results} holds no case")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/cocotb"))
    parser.add_argument("--case", default=None, help="run one case (a cocotb test name)")
    options = parser.parse_args()
    found = run(options.folder, testcase=options.case)
    if options.case is None and len(found) != cases.expected_count():
        raise CaseError(f"{len(found)} cases ran, {cases.expected_count()} expected")
    misses = sorted(name for name, passed in found.items() if not passed)
    for name in misses:
        print(f"FAIL {name}")
    print(f"cases = {len(found)}")
    print(f"failures = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
