"""Cell files of the sensor, as signoff/shatemp.toml lists them, for decks run outside signoff."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/shatemp.toml"


def schematic_files(config=CONFIG):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    files = []
    for cell in table.get("cell", []):
        for name in cell.get("schematic", []):
            files.append(ROOT / name)
    if not files:
        raise ValueError(f"{config} lists no cell schematics")
    return files


def includes(config=CONFIG):
    lines = [f".include {path}" for path in schematic_files(config)]
    lines.append(f".include {ROOT / 'cells/shatemp.spice'}")
    return "\n".join(lines)
