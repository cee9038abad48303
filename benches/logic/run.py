#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "shatemp_ctrl.sv"
CASES = ROOT / "tests" / "cases" / "logic_ccos.csv"
# f_ic_hz is on CCO_P's gain, gain_c is CCO_C over CCO_P at code 32, copy_ratio is I_B copy 2 over copy 1
COLUMNS = ("case", "temp_c", "f_ib_hz", "f_ip_hz", "f_ic_hz", "gain_c", "copy_ratio")
MODES = ((1, 8), (0, 3))  # short_window, windows
SEED = 7


class RunError(Exception):
    pass


def read_cases(path):
    if not path.is_file():
        raise RunError(f"case table {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RunError(f"case table {path} has no cases")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise RunError(f"case table {path} lacks the columns {', '.join(missing)}")
    cases = []
    for number, row in enumerate(rows, start=1):
        name = (row["case"] or "").strip()
        if not re.fullmatch(r"\w+", name):
            raise RunError(f"case table {path}, case {number}: name {name!r} is not a word")
        values = {}
        for column in COLUMNS[1:]:
            try:
                values[column] = float(row[column])
            except (TypeError, ValueError):
                raise RunError(f"case table {path}, case {name}: {column} {row[column]!r} is not a number") from None
            if not math.isfinite(values[column]):
                raise RunError(f"case table {path}, case {name}: {column} is not finite")
        cases.append((name, values))
    return cases


def lambda_pin():
    sys.path.insert(0, str(ROOT))
    from shatemp import constants

    pin = getattr(constants, "LAMBDA_PIN", None)
    if not isinstance(pin, int) or not 0 < pin < 256:
        raise RunError(f"LAMBDA_PIN in shatemp/constants.py is {pin!r}, not a pin value from 1 to 255")
    return pin


def compile_bench(work, bench, top):
    output = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, str(HERE / bench), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return output


def simulate(vvp, args, label):
    command = ["vvp", "-n", str(vvp)] + args
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise RunError(f"{label}: vvp exited with {result.returncode}:\n{text}")
    for line in text.splitlines():
        if line.startswith("ABORT"):
            raise RunError(f"{label}: {line}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cases", type=Path, default=CASES, help="case table (default tests/cases/logic_ccos.csv)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the CCOs' start phases")
    parser.add_argument("--verbose", action="store_true", help="print each case's summary line")
    options = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    cases = read_cases(options.cases)
    pin = lambda_pin()
    logic_vvp = compile_bench(work, "tb_logic.sv", "tb_logic")
    reset_vvp = compile_bench(work, "tb_reset.sv", "tb_reset")

    failures = 0
    for number, (name, values) in enumerate(cases):
        for short, windows in MODES:
            label = f"case {name} {'short' if short else 'long'}"
            args = [f"+case={name}", f"+f_ib={values['f_ib_hz']!r}", f"+f_ip={values['f_ip_hz']!r}",
                    f"+f_ic={values['f_ic_hz']!r}", f"+gain_c={values['gain_c']!r}",
                    f"+copy_ratio={values['copy_ratio']!r}", f"+short={short}", f"+lambda={pin}",
                    f"+windows={windows}", f"+seed={options.seed + number}"]
            text = simulate(logic_vvp, args, label)
            end = re.search(r"^END failures (\d+) checks (\d+)$", text, re.MULTILINE)
            if end is None:
                raise RunError(f"{label}: the bench did not reach its end:\n{text}")
            for line in text.splitlines():
                if line.startswith("FAIL") or (options.verbose and line.startswith("case ")):
                    print(line)
            failures += int(end.group(1))

    text = simulate(reset_vvp, [], "reset test")
    end = re.search(r"^END unknown_outputs (\d+)$", text, re.MULTILINE)
    if end is None:
        raise RunError(f"reset test: the bench did not reach its end:\n{text}")
    for line in text.splitlines():
        if line.startswith("case ") or line.startswith("note:"):
            print(f"reset {line}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {int(end.group(1))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(2)
