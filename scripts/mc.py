"""Mismatch block runs: each deck of benches/mc at fixed seeds, with the sigma and worst sample of every figure.

    python3 scripts/mc.py --seed 7 --samples 10 --corner tt,ss,ff [--record doc/records/mc.md] [DECK ...]

Each sample is one ngspice run with the kit's mismatch models and seed SEED + sample, and one more
run without mismatch gives each figure's nominal value; the worst sample is the one farthest from it.
A deck prints its figures as 'name = value'. A run that fails, or a figure that a sample
lacks, makes the whole command fail.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shatemp.netlist import ROOT, includes  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
LIMITS = ROOT / "signoff/shatemp.limits.toml"
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
RESISTOR_CORNER = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class RunError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, seed):
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    mismatch = "" if seed is None else "_mismatch"
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_{RESISTOR_CORNER[res]}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".option seed={seed or 1}",
        f".param vdd={corner['vdd']}",
        f".temp {corner['temp']}",
        includes(),
    ])


def run_sample(deck, corner, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    text = deck.read_text()
    title, _, body = text.partition("\n")
    # A deck's own relative includes are named from its folder; the run happens elsewhere. Absolute
    # paths and those that start from a variable stay as they are.
    body = re.sub(r"(?m)^(\.include\s+)([^/$\s]\S*)",
                  lambda match: match.group(1) + str((deck.parent / match.group(2)).resolve()), body)
    (folder / "run.sp").write_text(f"{title}\n{header(corner, seed)}\n{body}")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?mi)^\s*error|fatal|simulation interrupted", run.stdout + run.stderr):
        raise RunError(f"{deck.name} at {corner['name']} seed {seed} failed, see {folder / 'run.log'}")
    values = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    if not values:
        raise RunError(f"{deck.name} at {corner['name']} seed {seed} printed no figure")
    return values


def statistics(nominal, samples):
    names = set(nominal)
    for values in samples:
        if set(values) != names:
            raise RunError(f"runs disagree on their figures: {sorted(names ^ set(values))}")
    table = {}
    for name in sorted(names):
        column = [values[name] for values in samples]
        mean = sum(column) / len(column)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in column) / (len(column) - 1))
        worst = max(column, key=lambda x: abs(x - nominal[name]))
        table[name] = (nominal[name], mean, sigma, worst)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", type=Path)
    parser.add_argument("decks", nargs="*", type=Path)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least two samples are needed for a sigma")

    decks = args.decks or sorted((ROOT / "benches/mc").glob("*.sp"))
    if not decks:
        sys.exit("mc: no deck in benches/mc")
    known = corners()
    chosen = [known[name] for name in args.corner.split(",")]
    seeds = [None] + [args.seed + sample for sample in range(args.samples)]
    jobs = [(deck, corner, seed) for deck in decks for corner in chosen for seed in seeds]

    def one(job):
        deck, corner, seed = job
        folder = "nominal" if seed is None else f"seed{seed}"
        return run_sample(deck, corner, seed, ROOT / "build/mc" / deck.stem / corner["name"] / folder)

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(one, jobs))
    except RunError as error:
        sys.exit(f"mc: {error}")

    command = " ".join(["python3 scripts/mc.py", *(argv if argv is not None else sys.argv[1:])])
    lines = [f"Generated by `{command}`; do not edit.", "",
             "| Deck | Corner | Figure | Nominal | Mean | Sigma | Worst sample |", "|---|---|---|---|---|---|---|"]
    for deck in decks:
        for corner in chosen:
            runs = {seed: values for (d, c, seed), values in zip(jobs, results) if d == deck and c is corner}
            nominal = runs.pop(None)
            for name, (value, mean, sigma, worst) in statistics(nominal, list(runs.values())).items():
                lines.append(f"| {deck.stem} | {corner['name']} | {name} | {value:.5g} | {mean:.5g} | {sigma:.4g} | {worst:.5g} |")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.record:
        args.record.parent.mkdir(parents=True, exist_ok=True)
        args.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
