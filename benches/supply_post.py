"""Reading change between the two supplies of the supply bench, split into core and CCO parts."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shatemp import constants  # noqa: E402
from shatemp.reading import Constants, ReadingError, temperature  # noqa: E402

NAMES = ("fp_low", "fc_low", "ip_low", "ic_low", "fp_high", "fc_high", "ip_high", "ic_high")


def read_log(path):
    if not path.is_file():
        raise ReadingError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
        found[name.lower()] = value
    values = {}
    for name in NAMES:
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


def changes(values, table):
    whole = [temperature(mu(values[f"fp_{side}"], values[f"fc_{side}"], table.lam), table) for side in ("low", "high")]
    core = [temperature(mu(values[f"ip_{side}"], values[f"ic_{side}"], table.lam), table) for side in ("low", "high")]
    reading_change = whole[1] - whole[0]
    core_change = core[1] - core[0]
    return abs(reading_change), abs(core_change), abs(reading_change - core_change)


def main():
    try:
        table = Constants(constants.A, constants.B, constants.C2, constants.LAMBDA)
        folder = Path(os.environ["SIGNOFF_DIR"])
        reading_change, core_change, cco_change = changes(read_log(folder / "run.log"), table)
    except (KeyError, ReadingError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    print(f"reading_change_c = {reading_change:.6g}")
    print(f"core_change_c = {core_change:.6g}")
    print(f"cco_change_c = {cco_change:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
