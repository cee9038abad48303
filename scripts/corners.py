"""Every transistor bench at tt, ss and ff, at 1.08 and 1.32 V and at its temperatures, recorded with its failures.

    python3 scripts/corners.py [--jobs N] [--record doc/records/corners.md] [BENCH ...]
    python3 scripts/corners.py --corner tt --at temp=-40 --at vdd=1.08,1.32 --record FILE BENCH

The second form runs part of the grid again, for runs that failed in the first.

Each bench runs through `signoff sim` on the sensor's configuration, so the core is the drawn and
extracted one and the other blocks are schematics. The record lists every figure that a run
printed, and every run that failed with signoff's reason.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/shatemp.toml"
CORNERS = "tt,ss,ff"
SUPPLIES = "1.08,1.32"
# The supply bench steps its own supply from 1.08 to 1.32 V at 25 C, the CCO step is meant for 125 C,
# and the trim bench steps its own temperature.
BENCHES = {
    "loop": ["--at", "temp=-40,27,125", "--at", f"vdd={SUPPLIES}"],
    "startup": ["--at", "temp=-40,125", "--at", f"vdd={SUPPLIES}"],
    "supply": ["--at", "temp=25"],
    "ccostep": ["--at", "temp=125", "--at", f"vdd={SUPPLIES}"],
    "trim": ["--at", f"vdd={SUPPLIES}"],
    "conversion": ["--at", "temp=-40,125", "--at", f"vdd={SUPPLIES}"],
    "profile": [],
}
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e+]+)*): (.*)$")
FIGURE = re.compile(r"(\w+)=([^,]+)")


def choose(parser, names, benches):
    """The benches named on the command line, or all of them."""
    chosen = names or list(benches)
    unknown = [bench for bench in chosen if bench not in benches]
    if unknown:
        parser.error(f"unknown bench: {', '.join(unknown)}")
    return chosen


def run(bench, jobs, config=CONFIG, corners=CORNERS, conditions=None, out="build/corners"):
    conditions = BENCHES[bench] if conditions is None else conditions
    command = ["signoff", "sim", str(config), bench, "--corner", corners, *conditions,
               "-j", str(jobs), "--out", f"{out}/{bench}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        corner, where, text = match.group(2), match.group(3).strip(), match.group(4)
        figures = dict(FIGURE.findall(text))
        if not figures or not all(re.fullmatch(r"[-+\d.e]+(\.\.[-+\d.e]+)?", value) for value in figures.values()):
            figures = {"failed": text}
        rows.append((corner, where, figures))
    if not rows:
        raise SystemExit(f"corners: {bench} printed no run; signoff said:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return " ".join(command), rows


def table(bench, command, rows):
    names = []
    for _, _, figures in rows:
        names += [name for name in figures if name not in names]
    lines = [f"## {bench}", "", f"`{command}`", "",
             "| Corner | Conditions | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for corner, where, figures in rows:
        lines.append(f"| {corner} | {where} | " + " | ".join(figures.get(name, "") for name in names) + " |")
    return lines


def bias_drift(rows):
    """I_B over -40 to 125 C as (largest - least) / I_B(27 C) / 165 K, for each corner and supply."""
    groups = {}
    for corner, where, figures in rows:
        conditions = dict(item.split("=") for item in where.split())
        if "ib_ua" in figures:
            groups.setdefault((corner, conditions["vdd"]), {})[float(conditions["temp"])] = float(figures["ib_ua"])
    lines = ["I_B drift over -40 to 125 C, box method:", "", "| Corner | VDD | I_B at -40, 27, 125 C (uA) | ppm/K |", "|---|---|---|---|"]
    for (corner, vdd), points in groups.items():
        if sorted(points) != [-40.0, 27.0, 125.0]:
            lines.append(f"| {corner} | {vdd} | incomplete | |")
            continue
        values = [points[t] for t in (-40.0, 27.0, 125.0)]
        drift = (max(values) - min(values)) / values[1] / 165 * 1e6
        lines.append(f"| {corner} | {vdd} | {values[0]:.4f}, {values[1]:.4f}, {values[2]:.4f} | {drift:.0f} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", type=Path, default=ROOT / "doc/records/corners.md")
    parser.add_argument("--corner", default=CORNERS, help="corners, with commas between them")
    parser.add_argument("--at", action="append", help="conditions in place of each bench's, as signoff sim takes them")
    parser.add_argument("--note", default="", help="a sentence for the record's first line, such as the commit it ran on")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args(argv)
    chosen = choose(parser, args.benches, BENCHES)
    conditions = None if args.at is None else [item for at in args.at for item in ("--at", at)]

    words = list(argv if argv is not None else sys.argv[1:])
    if "--note" in words:
        del words[words.index("--note"):words.index("--note") + 2]
    lines = [f"Generated by `python3 scripts/corners.py {' '.join(words)}`"
             " on the extracted core and the schematic leaves; do not edit. A run that failed shows signoff's reason."
             + (f" {args.note}" if args.note else ""), ""]
    for bench in chosen:
        command, rows = run(bench, args.jobs, corners=args.corner, conditions=conditions)
        lines += table(bench, command, rows) + [""]
        if bench == "loop":
            lines += bias_drift(rows)
        print(f"corners: {bench}, {len(rows)} runs", flush=True)
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
