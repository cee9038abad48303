#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from shatemp.rawfile import RawFileError, read_raw  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 5.0)
TEMPERATURES_C = (-40, 27, 125)
WIDTH_UM = 10.0
EXTENSION_UM = 0.34  # source and drain diffusion length, as the kit's z1
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = -0.3, 1.2, 0.002
GM_ID_TARGETS = np.arange(30.0, 4.99, -0.5)
PLATEAU_MARGIN = 0.25
GM_CHECK_TOLERANCE = 0.01

# Slope factor range accepted for the weak-inversion gm/ID of the long devices
SLOPE_FACTOR_RANGE = (1.05, 1.6)
SANITY_LENGTHS_UM = (1.0, 2.0, 5.0)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class GmIdError(Exception):
    pass


# DECK
def probes(device, index):
    instance = f"@n.x{index}.n{device}"
    return f"{instance}[ids]", f"{instance}[gm]", f"{instance}[gds]"


def written_name(probe):
    # ngspice writes a saved current parameter as i(...)
    return f"i({probe})" if probe.endswith("[ids]") else probe


def deck(device, temperature):
    # PMOS is mirrored by reversing the gate and drain sources, so the sweep
    # value is V_SG and the drain sits at -V_SD.
    pmos = device.endswith("pmos")
    area = WIDTH_UM * EXTENSION_UM * 1e-12
    perimeter = 2 * (WIDTH_UM + EXTENSION_UM) * 1e-6
    lines = [
        f"gm/ID sweep of {device} at {temperature} C",
        ".lib cornerMOSlv.lib mos_tt",
        f".temp {temperature}",
        "vgs 0 g dc 0" if pmos else "vgs g 0 dc 0",
        f"vds 0 d dc {VDS}" if pmos else f"vds d 0 dc {VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(
            f"x{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"
        )
    saved = " ".join(name for index in range(len(LENGTHS_UM)) for name in probes(device, index))
    lines += [
        ".control",
        "set num_threads=1",
        f"save v(g) v(d) {saved}",
        f"dc vgs {VGS_START} {VGS_STOP} {VGS_STEP}",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(device, temperature, pdk_root):
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise GmIdError(f"kit .spiceinit not found at {spiceinit}")
    environment = {**os.environ, "PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2"}
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        (folder / "sweep.sp").write_text(deck(device, temperature))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise GmIdError(f"ngspice failed on {device} at {temperature} C:\n{result.stderr[-2000:]}")
        names = [written_name(name) for index in range(len(LENGTHS_UM)) for name in probes(device, index)]
        return read_raw(folder / "sweep.raw", ["v(g)", "v(d)"] + names)


# TABLE
def characterise(sweep, index, temperature, device):
    label = f"{device} L={LENGTHS_UM[index]:g} um at {temperature} C"
    steps = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    gate = VGS_START + VGS_STEP * np.arange(steps)
    sign = -1 if device.endswith("pmos") else 1
    if sweep["v(g)"].size != steps or not np.allclose(sign * sweep["v(g)"], gate, atol=1e-9):
        raise GmIdError(f"{label}: gate sweep is not {VGS_START} to {VGS_STOP} V")
    if not np.allclose(sign * sweep["v(d)"], VDS, atol=1e-9):
        raise GmIdError(f"{label}: drain is not at {VDS} V")
    drain_current, gm, gds = (sweep[written_name(name)] for name in probes(device, index))
    if np.any(drain_current <= 0):
        raise GmIdError(f"{label}: drain current is not positive")
    gm_id = gm / drain_current
    gm_gds = gm / gds
    slope = np.gradient(np.log(drain_current), gate)

    # Tabulate only the branch where gm/ID falls with V_GS, from just below
    # the weak-inversion plateau. The plateau carries small model wiggles
    # and below it gate-induced drain leakage takes over.
    peak = float(np.max(gm_id))
    usable = GM_ID_TARGETS[GM_ID_TARGETS <= peak - PLATEAU_MARGIN]
    if usable.size == 0:
        raise GmIdError(f"{label}: peak gm/ID is only {peak:.1f} /V")
    start = int(np.flatnonzero(gm_id >= usable[0] + PLATEAU_MARGIN)[-1])
    branch = slice(start, steps)
    falling = gm_id[branch]
    if np.any(np.diff(falling) >= 0) or np.any(gds[branch] <= 0):
        raise GmIdError(f"{label}: gm/ID does not fall with V_GS, or gds is not positive")

    # The model's gm must match the slope of its own drain current
    inner = slice(max(start, 1), steps - 1)
    if np.max(np.abs(slope[inner] / gm_id[inner] - 1)) > GM_CHECK_TOLERANCE:
        raise GmIdError(f"{label}: gm/ID from the model and from d ln(ID)/dV_GS disagree")

    targets = usable[usable >= falling[-1]]
    order = slice(None, None, -1)
    rows = np.column_stack([
        np.interp(targets, falling[order], gate[branch][order]),
        np.exp(np.interp(targets, falling[order], np.log(drain_current[branch] / (WIDTH_UM * 1e-6))[order])),
        targets,
        np.interp(targets, falling[order], gm_gds[branch][order]),
    ])
    return peak, rows


def check_weak_inversion(device, temperature, length, peak):
    thermal_voltage = BOLTZMANN * (temperature + 273.15) / CHARGE
    slope_factor = 1 / (peak * thermal_voltage)
    low, high = SLOPE_FACTOR_RANGE
    if not low <= slope_factor <= high:
        raise GmIdError(
            f"{device} L={length:g} um at {temperature} C: peak gm/ID {peak:.1f} /V gives "
            f"n = {slope_factor:.2f}, outside {low} to {high}"
        )
    return slope_factor


def write_table(path, device, table):
    voltage = "V_SG" if device.endswith("pmos") else "V_GS"
    drain = "V_SD" if device.endswith("pmos") else "V_DS"
    lines = [
        "# generated by scripts/gmid.py, do not edit",
        f"# {device}, tt, W = {WIDTH_UM:g} um, {drain} = {VDS} V, vgs_v is {voltage}",
        "temp_c,l_um,vgs_v,id_w_a_per_m,gm_id_per_v,gm_gds",
    ]
    for temperature, length, rows in table:
        for vgs, id_w, gm_id, gm_gds in rows:
            lines.append(f"{temperature},{length:g},{vgs:.4f},{id_w:.4e},{gm_id:.1f},{gm_gds:.1f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's low-voltage MOS devices")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "gmid")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise SystemExit("gmid: ngspice not found")

    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        for device in DEVICES:
            table = []
            peaks = {}
            for temperature in TEMPERATURES_C:
                sweep = simulate(device, temperature, Path(pdk_root))
                for index, length in enumerate(LENGTHS_UM):
                    peak, rows = characterise(sweep, index, temperature, device)
                    table.append((temperature, length, rows))
                    if length in SANITY_LENGTHS_UM:
                        slope_factor = check_weak_inversion(device, temperature, length, peak)
                        peaks.setdefault(length, []).append(peak)
                        print(f"{device} L={length:g} um {temperature:4d} C: peak gm/ID {peak:5.1f} /V, n = {slope_factor:.2f}")
            for length, values in peaks.items():
                if not values[0] > values[1] > values[2]:
                    raise GmIdError(f"{device} L={length:g} um: peak gm/ID does not fall with temperature: {values}")
            write_table(arguments.output / f"{device}.csv", device, table)
    except (GmIdError, RawFileError) as error:
        raise SystemExit(f"gmid: {error}")


if __name__ == "__main__":
    main()
