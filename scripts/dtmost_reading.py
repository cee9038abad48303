"""Reading error that the DTMOST array alone leaves at each process corner after the one-point V_SG trim.

    python3 scripts/dtmost_reading.py [--record doc/records/dtmost_reading.md] [--width W[,W ...]] [--raise V]

The array (cells/shatemp_dtmost.spice) runs from bench current sources: D1 and the D8 units at
1.5 I_B each, as in the sensor, and D_T at I_B. The reading is mu = dV/(dV + lambda V_T), which is
what the sensor converts once R_P and R_C, the CCOs and the calibration have cancelled. T(mu) is
fitted at tt with I_B = 0.80 uA; each other case gets the V_SG offset that makes it read right
at 25 C, and the worst error over -40 to 125 C is reported. The cases split the corner into its
MOS part (I_B held at 0.80 uA) and its I_B part (the CVM's I_B of that corner).

Two options try changes to the array that review cases S5 and S6 ask about, on a copy of it in the
deck: --width sets each unit's gate width in um at its 4 um length (80 in the cell; several widths
give a block of rows each, each with its own fit), and --raise lifts the gates and wells of D1 and
the D8 units by V above their drains at VSS. Both change the drawn core, so they are tried here
before the core is changed.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TEMPERATURES = numpy.arange(-40.0, 126.0, 15.0)
CASES = [("tt", 0.80), ("tt", 0.69), ("tt", 0.95), ("ss", 0.80), ("ff", 0.80), ("ss", 0.69), ("ff", 0.95)]

DECK = """* DTMOST array from bench currents
.lib {models}/cornerMOSlv.lib mos_{process}
{array}
IA 0 a {diode}u
IC 0 c {diode}u
IT 0 t {bias}u
ID 0 r {bias}u
{instance}
.control
set num_threads=1
dc temp -40 125 15
print v(a) v(c) v(t)
.endc
.end
"""


# The array as drawn, or a copy of it with its unit width and the D1 and D8 gate and well line changed.
# A unit keeps the cell's four fingers, so its areas and perimeters scale with the width.
VARIANT = """.subckt variant_unit S G
XM1 0 G S G sg13_lv_pmos w={width}u l=4u ng=4 as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u
.ends variant_unit
VG g 0 {lift}
XD1 a g variant_unit
XDT t 0 variant_unit
XDR r 0 variant_unit
""" + "".join(f"XD8_{unit} c g variant_unit\n" for unit in range(8))


def array(process, bias, folder, width=None, lift=0.0):
    deck = folder / f"array_{process}_{bias}.sp"
    if width is None and lift == 0.0:
        cell, instance = f".include {ROOT}/cells/shatemp_dtmost.spice", "XARRAY a c t r 0 shatemp_dtmost_array"
    else:
        width = 80.0 if width is None else width
        scale = width / 80.0
        cell = VARIANT.format(width=width, lift=lift, area_s=21 * scale, area_d=15 * scale,
                              perim_s=84 * scale, perim_d=42 * scale)
        instance = ""
    deck.write_text(DECK.format(models=KIT / "libs.tech/ngspice/models", array=cell, instance=instance,
                                process=process, diode=1.5 * bias, bias=bias))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent)))
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", run.stdout)
    if run.returncode or len(rows) != len(TEMPERATURES):
        sys.exit(f"dtmost_reading: the {process} run at {bias} uA failed:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    values = numpy.array(rows, float)
    if not numpy.allclose(values[:, 0], TEMPERATURES):
        sys.exit("dtmost_reading: the sweep did not give the expected temperatures")
    return values[:, 1] - values[:, 2], values[:, 3]


def reading(width, lift):
    """Table rows of the seven cases for one array, each after the V_SG offset that reads right at 25 C."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        results = {case: array(*case, folder, width, lift) for case in CASES}

    delta, tap = results[("tt", 0.80)]
    ratio = delta / tap
    lam = numpy.interp(42.5, TEMPERATURES, ratio)
    fit = numpy.polyfit(ratio / (ratio + lam), TEMPERATURES, 2)
    at25 = numpy.argmin(abs(TEMPERATURES - 25))

    def error(delta, tap, offset):
        mu = delta / (delta + lam * (tap - offset))
        return numpy.polyval(fit, mu) - TEMPERATURES

    rows = []
    for (process, bias), (delta, tap) in results.items():
        low, high = -0.1, 0.1
        for _ in range(60):
            middle = (low + high) / 2
            if error(delta, tap, middle)[at25] > 0:
                high = middle
            else:
                low = middle
        residual = error(delta, tap, middle)
        rows.append(f"| {80.0 if width is None else width:g} | {process} | {bias:.2f} |"
                    f" {delta[0] * 1e3:.2f}, {delta[-1] * 1e3:.2f} | {middle * 1e3:+.1f} |"
                    f" {residual[0]:+.2f} C | {residual[-1]:+.2f} C |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", type=Path)
    parser.add_argument("--width", type=lambda text: [float(item) for item in text.split(",")],
                        help="unit gate widths in um, with commas between them, 80 as drawn")
    parser.add_argument("--raise", dest="lift", type=float, default=0.0,
                        help="D1 and D8 gates and wells above VSS in V, 0 as drawn")
    args = parser.parse_args(argv)

    command = " ".join(["python3 scripts/dtmost_reading.py", *(argv if argv is not None else sys.argv[1:])])
    lines = [f"Generated by `{command}` from the DTMOST array alone; do not edit.", "",
             "| Unit width (um) | MOS corner | I_B (uA) | dV at -40, 125 C (mV) | V_SG trim (mV) | error at -40 C | error at 125 C |",
             "|---|---|---|---|---|---|---|"]
    for width in args.width or [None]:
        lines += reading(width, args.lift)
    text = "\n".join(lines) + "\n"
    print(text)
    if args.record:
        args.record.parent.mkdir(parents=True, exist_ok=True)
        args.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
