"""Logic bench: every cocotb case around the plant, and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cocotb"))
import cases  # noqa: E402
import run as runner  # noqa: E402

RESET_BENCH = ROOT / "tests/rtl/tb_reset.sv"


class BenchError(RuntimeError):
    pass


def unknown_outputs(log):
    """The count of output bits left X or Z that tb_reset prints; a log without it raises."""
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", log)
    if len(found) != 1:
        raise BenchError("the reset test printed no single unknown_outputs line")
    return int(found[0])


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-s", "tb_reset",
                               "-o", str(binary), str(RESET_BENCH), *map(str, runner.sources()[1:])],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"tb_reset does not compile: {compiled.stderr[-400:]}")
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "tb_reset.log").write_text(log)
    count = unknown_outputs(log)
    if done.returncode != 0 and count == 0:
        raise BenchError("tb_reset failed with no unknown output counted; see tb_reset.log")
    return count


def case_failures(folder):
    found = runner.run(folder)
    if len(found) != cases.expected_count():
        raise BenchError(f"{len(found)} cases ran, {cases.expected_count()} expected")
    misses = sorted(name for name, passed in found.items() if not passed)
    for name in misses:
        print(f"missed case: {name}")
    return len(found), len(misses)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / f"build/logic/{corner}")
    started = os.times()
    try:
        count, failures = case_failures(folder / "cocotb")
        unknowns = reset_test(folder / "reset")
    except (BenchError, runner.CaseError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
