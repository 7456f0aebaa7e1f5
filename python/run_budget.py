"""Per-bench budget of a whole signoff run in chan-equivalents, from ngspice's own counts in every log of its out folder."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

COUNTS = {
    "cpu": re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.]+)"),
    "points": re.compile(r"(?m)^Accepted timepoints = (\d+)"),
    "iterations": re.compile(r"(?m)^Transient iterations = (\d+)"),
}


def runs(out):
    """(group, bench, counts) of every ngspice log under a signoff out folder that printed its total analysis time."""
    for log in sorted(Path(out).rglob("*.log")):
        text = log.read_text(errors="replace")
        found = {name: pattern.findall(text) for name, pattern in COUNTS.items()}
        if not found["cpu"]:
            continue
        if len(found["cpu"]) != 1:
            raise ValueError(f"{log} holds {len(found['cpu'])} analyses")
        parts = log.relative_to(out).parts
        group = parts[0]
        bench = parts[1] if group == "spec" and len(parts) > 2 else group
        yield group, bench, {name: float(values[0]) if values else None for name, values in found.items()}


def budget(out, reference):
    """Rows of the budget, with the iterations of the reference run (one chan at tt) as the unit."""
    totals = defaultdict(lambda: {"runs": 0, "cpu": 0.0, "iterations": 0.0, "counted": 0})
    for group, bench, counts in runs(out):
        row = totals[(group, bench)]
        row["runs"] += 1
        row["cpu"] += counts["cpu"]
        if counts["iterations"] is not None:
            row["iterations"] += counts["iterations"]
            row["counted"] += 1
    if not totals:
        raise ValueError(f"{out} holds no ngspice log with a total analysis time")
    unit = float(re.search(r"(?m)^Transient iterations = (\d+)", Path(reference).read_text())[1])
    return unit, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="out folder of a whole signoff run, such as build/signoff/kenit")
    parser.add_argument("--reference", required=True, help="log of the chan run at tt, whose iterations are one chan-equivalent")
    args = parser.parse_args(argv)
    try:
        unit, totals = budget(args.out, args.reference)
    except (OSError, ValueError, TypeError) as error:
        print(f"run_budget: {error}", file=sys.stderr)
        return 1

    print("| Group | Bench | ngspice runs | runs with counts | chan-equivalents | CPU, s |")
    print("|---|---|---|---|---|---|")
    all_cpu = all_equivalents = 0.0
    for (group, bench), row in sorted(totals.items(), key=lambda item: -item[1]["cpu"]):
        equivalents = row["iterations"] / unit
        all_cpu += row["cpu"]
        all_equivalents += equivalents
        print(f"| {group} | {bench} | {row['runs']} | {row['counted']} | {equivalents:.1f} | {row['cpu']:.0f} |")
    print(f"| all | | {sum(row['runs'] for row in totals.values())} | | {all_equivalents:.1f} | {all_cpu:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
