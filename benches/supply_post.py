"""Reading change between the two supplies of the supply bench, split into core and CCO parts."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shatemp import constants  # noqa: E402
from shatemp.reading import Constants, ReadingError, temperature  # noqa: E402

NAMES = ("fp_low", "fc_low", "ip_low", "ic_low", "fp_high", "fc_high", "ip_high", "ic_high")
FRONT_NAMES = ("ip_low", "ic_low", "ip_high", "ic_high")


def read_log(path, names=NAMES):
    if not path.is_file():
        raise ReadingError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise ReadingError(f"{path} has no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ReadingError(f"{name} = {found[name]!r} is not a number") from None
        if not values[name] > 0:
            raise ReadingError(f"{name} = {values[name]} is not positive")
    return values


def mu(p, c, lam):
    return p / (p + lam * c)


def change(values, table, prefix):
    low, high = (temperature(mu(values[f"{prefix[0]}_{side}"], values[f"{prefix[1]}_{side}"], table.lam), table)
                 for side in ("low", "high"))
    return high - low


def changes(values, table):
    reading_change = change(values, table, ("fp", "fc"))
    core_change = change(values, table, ("ip", "ic"))
    return abs(reading_change), abs(core_change), abs(reading_change - core_change)


def main(argv=None):
    # --front reads the front-end bench, which has the input currents alone.
    front = "--front" in (sys.argv[1:] if argv is None else argv)
    try:
        table = Constants(constants.A, constants.B, constants.C2, constants.LAMBDA)
        values = read_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log", FRONT_NAMES if front else NAMES)
        if front:
            figures = {"supply_change_c": abs(change(values, table, ("ip", "ic")))}
        else:
            figures = dict(zip(("reading_change_c", "core_change_c", "cco_change_c"), changes(values, table)))
    except (KeyError, ReadingError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
