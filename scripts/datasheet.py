"""Build doc/datasheet.md and its plots from a signoff run's spec/values.csv and the model's curves."""
import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
PLOTS = DOC / "datasheet"
CORNERS = ("tt", "ss", "ff")
SEEDS = (1, 2, 3)
WORKERS = 4
CORE_GDS = ROOT / "build/layout/shatemp_core.gds"
LIMITS = ROOT / "signoff/shatemp.limits.toml"
CORE_LIMITS = ROOT / "signoff/shatemp_core.limits.toml"

# SOURCE OF EACH ROW
# signoff/shatemp.toml simulates the drawn core extracted and the other blocks as schematics.
SOURCES = {
    "model": "model, block decks with the extracted core",
    "agreement": "model against a transistor conversion",
    "conversion": "transistors, extracted core",
    "supply": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "loop": "transistors, extracted core",
    "logic": "RTL under Icarus",
    "flow": "routed netlist, OpenSTA",
}


class DatasheetError(RuntimeError):
    pass


# INPUTS
def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff run signoff/shatemp.toml first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((number, record["where"], record["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_rows(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def core_size():
    if not CORE_GDS.is_file():
        raise DatasheetError(f"{CORE_GDS} is missing; run make gds")
    cell = gdstk.read_gds(str(CORE_GDS)).top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    return right - left, top - bottom


def run_model(corner, seed, folder):
    out = folder / (f"{corner}_nominal" if seed is None else f"{corner}_seed{seed}")
    command = [sys.executable, "-m", "shatemp.model", "--corner", corner, "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"the model at {corner}, seed {seed} failed:\n{result.stderr[-2000:]}")
    return out


def read_columns(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} is empty")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


# TABLES
def worst(row, numbers):
    """The value nearest to failing the row's limit, or the largest magnitude where it has none."""
    if "max" in row:
        return max(numbers)
    if "min" in row:
        return min(numbers)
    return max(numbers, key=abs)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def figure_text(number):
    return f"{number:.3g}" if abs(number) < 1000 else f"{number:.0f}"


def results_table(rows, values, core_values):
    lines = ["| Figure | Limit | Worst | Range | Unit | Where (worst) | Source |", "|---|---|---|---|---|---|---|"]
    for row, found in [(row, values.get(row["name"])) for row in rows] + [(row, core_values.get(row["name"])) for row in
                                                                           read_rows(CORE_LIMITS)]:
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "transistors")
        if row["name"] == "core_stability":
            source = "transistors, extracted core alone"
        name = row["about"] + (" (stretch)" if row.get("stretch") else "")
        if not found:
            lines.append(f"| {name} | {limit_text(row)} | not measured | | {row.get('unit', '')} | | {source} |")
            continue
        numbers = [number for number, _, _ in found]
        chosen = worst(row, numbers)
        where = next(where for number, where, _ in found if number == chosen)
        spread = f"{figure_text(min(numbers))} to {figure_text(max(numbers))}"
        lines.append(f"| {name} | {limit_text(row)} | {figure_text(chosen)} | {spread} | {row.get('unit', '')} | {where} | {source} |")
    return lines


def corner_table(folders):
    lines = ["| Corner | Error after trim | Error before trim | TRIM code | V_SG at 25 C | I_B at 25 C | I_B drift |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = {}
        with open(folders[corner, None] / "figures.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                figures[record["name"]] = float(record["value"])
        lines.append(f"| {corner} | {figures['error_trimmed_signed_c']:+.2f} C | {figures['error_untrimmed_c']:+.1f} C | "
                     f"{figures['trim_code']:.0f} | {figures['vsg_room_mv']:.1f} mV | {figures['ib_room_ua']:.3f} uA | "
                     f"{figures['ib_drift_ppm_k']:.0f} ppm/K |")
    return lines


# PLOTS
def plots(folders):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    PLOTS.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for (corner, seed), folder in sorted(folders.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        sweep = read_columns(folder / "sweep.csv")
        label = f"{corner}, nominal" if seed is None else (f"{corner}, mismatch samples" if seed == SEEDS[0] else None)
        axis.plot(sweep["temp_c"], sweep["error_trimmed_code_-40c"], color=colours[corner],
                  linewidth=2 if seed is None else 0.8, alpha=1 if seed is None else 0.6, label=label)
    axis.axhspan(-3, 3, color="0.9", zorder=0)
    axis.set(xlabel="temperature (C)", ylabel="error after trim at 25 C (C)")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.savefig(PLOTS / "error_after_trim.png", dpi=90, bbox_inches="tight")

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        sweep = read_columns(folders[corner, None] / "sweep.csv")
        axis.plot(sweep["temp_c"], sweep["ib_ua"], color=colours[corner], label=corner)
    axis.set(xlabel="temperature (C)", ylabel="I_B (uA)")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.savefig(PLOTS / "bias_current.png", dpi=90, bbox_inches="tight")

    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    curves = read_columns(folders["tt", None] / "cco.csv")
    for celsius, style in (("-40", ":"), ("25", "-"), ("125", "--")):
        axis.plot(curves["current_ua"], curves[f"f_p_{celsius}c_mhz"], style, color="black", label=f"CCO_P, {celsius} C")
    axis.set(xlabel="input current (uA)", ylabel="frequency (MHz)")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.savefig(PLOTS / "cco_frequency.png", dpi=90, bbox_inches="tight")
    pyplot.close("all")


# DOCUMENT
def document(run, rows, values, core_values, folders, size):
    width, height = size
    sys.path.insert(0, str(ROOT))
    from shatemp import constants

    gain = constants.A + 2 * constants.C2 * 0.5
    lines = [
        "# shatemp datasheet",
        "",
        "Generated by scripts/datasheet.py (`make datasheet`); do not edit.",
        "",
        "shatemp is an on-die temperature sensor for IHP SG13G2. It reads -40 to 125 C from a 1.08 to 1.32 V supply as the",
        "count ratio of two current-controlled oscillators, one fed by a PTAT current and one by a CTAT current from a",
        "DTMOST pair and a current-voltage mirror, and calibrates the oscillators against each other at power-up.",
        "",
        "## Results",
        "",
        f"The figures below are those of {run}, from its spec/values.csv. The Source column says whether a figure",
        "comes from the transistors (the drawn core extracted, the other blocks as schematics), from the extracted core",
        "alone, from the behavioural model (shatemp/model.py, whose block decks run through the same netlists at the same",
        "corner), from the RTL or from the routed controller. Rows marked stretch gate nothing.",
        "",
        *results_table(rows, values, core_values),
        "",
        "## Corners",
        "",
        "The model at each corner with nominal models (`python3 -m shatemp.model --corner CORNER`, run by this script),",
        "with the power-up code found at -40 C. The error before trim is the reading error at the worst temperature with",
        "TRIM at 128.",
        "",
        *corner_table(folders),
        "",
        "## Sensor",
        "",
        "| Item | Value | Source |",
        "|---|---|---|",
        f"| Drawn core (CVM, DTMOST array, R_SIL, R_P, R_C) | {width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2 | bounding box of build/layout/shatemp_core.gds |",
        f"| Reading | T = A mu + B + C2 mu^2, mu = N_P / (N_P + lambda N_C); A = {constants.A:.2f}, B = {constants.B:.2f}, C2 = {constants.C2:.3f}, lambda = {constants.LAMBDA_PIN}/64 | shatemp/constants.py, fitted at tt |",
        f"| Reading gain dT/dmu at mu = 0.5 | {gain:.0f} K, {gain * 0.25 / 100:.2f} C per percent of ratio | shatemp/constants.py |",
        "| Reference clock (CLK) | 1 MHz. Every figure here was made at this frequency. Below about 0.2 MHz the 15-bit window counts overflow, and a faster clock shortens the bias wait, the search steps and the conversion below what they need. | rtl/shatemp_ctrl.sv |",
        "| Conversion | 1000 reference cycles (1 ms at 1 MHz), two chopped halves with a 6-cycle blank each | rtl/shatemp_ctrl.sv |",
        "| Calibration | 6-step search of a 0.25 % DAC on CCO_C, 512 reference cycles a step | rtl/shatemp_ctrl.sv |",
        "",
        "## Plots",
        "",
        "Error after the one-point trim against temperature, nominal and three mismatch samples at each corner (model):",
        "",
        "![Error after trim](datasheet/error_after_trim.png)",
        "",
        "I_B against temperature, nominal, mean of the two calibration copies (model's front-end decks):",
        "",
        "![I_B](datasheet/bias_current.png)",
        "",
        "CCO_P frequency against input current at tt (model's oscillator decks):",
        "",
        "![CCO frequency](datasheet/cco_frequency.png)",
        "",
        "Drawn core (scripts/draw_core.py):",
        "",
        "![Drawn core](layout/shatemp_core.png)",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", type=Path, default=ROOT / "build/signoff/shatemp/spec/values.csv")
    parser.add_argument("--core-values", type=Path, default=ROOT / "build/signoff/shatemp_core/spec/values.csv")
    parser.add_argument("--run", required=True, help="the signoff run that made the values, named in the datasheet")
    parser.add_argument("--work", type=Path, default=ROOT / "build/datasheet")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        core_values = read_values(args.core_values)
        rows = read_rows(LIMITS) + read_rows(ROOT / "signoff/shatemp.toml")
        size = core_size()
        jobs = [(corner, seed) for corner in CORNERS for seed in (None, *SEEDS)]
        with ThreadPoolExecutor(WORKERS) as pool:
            folders = dict(zip(jobs, pool.map(lambda job: run_model(*job, args.work), jobs)))
        plots(folders)
        (DOC / "datasheet.md").write_text(document(args.run, rows, values, core_values, folders, size))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {DOC / 'datasheet.md'} and {len(list(PLOTS.glob('*.png')))} plots in {PLOTS}")


if __name__ == "__main__":
    main()
