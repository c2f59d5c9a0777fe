#!/usr/bin/env python3
"""CPU time of every bench run that signoff made, from the cpu_s line each bench prints last."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$")


class ReportError(ValueError):
    pass


def bench_cpu(log):
    """The last cpu_s a bench log printed, or None when it printed none."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line)
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise ReportError(f"{log}: unreadable line {line!r}") from None
    return found


def group_of(log, signoff_root):
    """(configuration, stage, bench or fault) for a command log under build/signoff."""
    folders = log.relative_to(signoff_root).parts[:-1]
    return tuple(folders[:3]) + ("",) * (3 - len(folders[:3]))


def collect(signoff_root):
    """CPU seconds, run count and logs without a figure, by (configuration, stage, bench)."""
    totals = defaultdict(lambda: {"cpu_s": 0.0, "runs": 0, "missing": []})
    for log in sorted(signoff_root.rglob("command.log")):
        entry = totals[group_of(log, signoff_root)]
        cpu = bench_cpu(log)
        if cpu is None:
            entry["missing"].append(str(log))
        else:
            entry["cpu_s"] += cpu
            entry["runs"] += 1
    return dict(totals)


def table(totals):
    lines = ["| configuration | stage | bench | runs | CPU-s | CPU-min |", "|---|---|---|---|---|---|"]
    for key in sorted(totals, key=lambda key: -totals[key]["cpu_s"]):
        entry = totals[key]
        lines.append(f"| {' | '.join(key)} | {entry['runs']} | {entry['cpu_s']:.0f} | {entry['cpu_s'] / 60:.1f} |")
    whole = sum(entry["cpu_s"] for entry in totals.values())
    lines.append(f"| all | | | {sum(entry['runs'] for entry in totals.values())} | {whole:.0f} | {whole / 60:.1f} |")
    for key, entry in sorted(totals.items()):
        for log in entry["missing"]:
            lines.append(f"no cpu_s line in {log}")
    return "\n".join(lines)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not root.is_dir():
        print(f"cpu_report: no folder {root}", file=sys.stderr)
        return 1
    totals = collect(root)
    if not totals:
        print(f"cpu_report: no bench logs under {root}", file=sys.stderr)
        return 1
    print(table(totals))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        sys.exit(1)
