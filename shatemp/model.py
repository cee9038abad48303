import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shatemp import constants
from shatemp.edges import EdgeError, crossings
from shatemp.netlist import ROOT, schematic_files
from shatemp.rawfile import RawFileError, read_raw
from shatemp.reading import Constants, temperature

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIMITS = ROOT / "signoff/shatemp.limits.toml"
CONFIG = ROOT / "signoff/shatemp.toml"

# CONTROLLER
CLOCK = 1e-6
SEARCH_HALF_CYCLES = 256
WINDOW_CYCLES = 1000
BLANK_CYCLES = 6  # 4 cycles after SWAP and 2 of synchroniser lag
COUNTED_CYCLES = WINDOW_CYCLES // 2 - BLANK_CYCLES
DAC_BITS = 6
DAC_CENTRE = 32
DAC_CODES = 64
TRIM_CENTRE = 128
TRIM_CODES = 256
TRIM_STEP = 0.4e-3  # design step on V_SG, a first guess only

# SWEEPS
TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
POWER_UP = (-40.0, 125.0)
ROOM = 25.0
CCO_TEMPERATURES = (-40.0, 25.0, 125.0)
DAC_TEMPERATURES = (-40.0, 125.0)
DAC_PROBES = (0, 1, 2, 4, 8, 16, 32, 63)
DAC_CHECKS = (0, 63)  # the first sets the DAC's frequency exponent, the second checks it
GRID_POINTS = 3
GRID_MARGIN = 0.2  # beyond the untrimmed currents, for the trim and the DAC's span
CCO_KICK = 0.5e-6  # a kicked ring gives its first edge within this
CCO_SKIPPED = 3  # periods after the first edge while the ring's rail and input settle
CCO_PERIODS = 3
CCO_GAIN_FLOOR = 1.4e12  # Hz per A, the slowest CCO expected, sets the run length
# The rings run slower when cold: at -40 C their gain was 0.93 to 0.95 of the 25 C one at tt and ss.
CCO_END_SHARES = {-40.0: 0.8, 125.0: 1.0}
NOISE_WINDOW = WINDOW_CYCLES * CLOCK
PARALLEL = 3

# BIASED OPERATING POINT
# The trim reference's followers and the CTAT converter must track their taps. The limits are wider
# than those of benches/trim_point.inc, because a mismatch sample offsets a follower by a few mV.
SETTLED = (("v(xfront.xtrim.oa)", "v(xfront.xtrim.sa)", 10e-3), ("v(xfront.xtrim.ob)", "v(xfront.xtrim.sb)", 10e-3),
           ("v(xfront.xt)", "v(xfront.t)", 10e-3))
SMOOTH = 2e-3  # largest second difference of a CCO input current over 5 C, relative to it

SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                         r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                         r"unable to open|^too (few|many) parameters|no such vector|transient op failed")


class ModelError(RuntimeError):
    pass


# SPICE RUNS
@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    seed: int
    environment: dict


def run_deck(setup, name, text):
    """Run one deck in the work folder and return its output; any ngspice error raises ModelError."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.folder, env=setup.environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    print(f"model: {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)
    found = SPICE_ERROR.search(output)
    if process.returncode or found:
        line = found.group(0).strip() if found else f"exit code {process.returncode}"
        raise ModelError(f"ngspice failed on {deck.name}: {line}; see {log}")
    return output


def read_vectors(path, names):
    """Vectors of a raw file; a missing file or vector raises ModelError."""
    try:
        vectors = read_raw(path, [name.lower() for name in names])
    except RawFileError as error:
        raise ModelError(str(error)) from None
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} holds NaN or infinite values")
    return vectors


def read_noise(path):
    """Frequency and every density of a noise raw file, whose device parts may repeat names."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    marker = content.find(b"\nBinary:\n")
    if marker < 0:
        raise ModelError(f"{path}: no Binary: line, cut or garbled")
    header = content[:marker].decode("ascii", "replace").split("\n")
    counts = [line.split(":", 1)[1] for line in header if line.lower().startswith(("no. variables", "no. points"))]
    names = [line.split("\t")[2] for line in header if line.startswith("\t") and line.count("\t") >= 3]
    if len(counts) != 2 or len(names) != int(counts[0]) or names[0] != "frequency":
        raise ModelError(f"{path}: garbled noise header")
    points = int(counts[1])
    data = content[marker + len(b"\nBinary:\n"):]
    if len(data) < 8 * len(names) * points:
        raise ModelError(f"{path}: truncated, {len(data)} bytes for {points} points")
    table = np.frombuffer(data[:8 * len(names) * points], dtype="<f8").reshape(points, len(names))
    return table[:, 0], names, table


# HEADER AND CELLS OUTSIDE SIGNOFF
def local_setup(corner_name, seed, folder):
    """Header and cell files as signoff writes them, for a run outside it."""
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    if corner_name not in corners:
        raise ModelError(f"there is no corner {corner_name}; there are {', '.join(corners)}")
    corner = corners[corner_name]
    mismatch = "" if seed is None else "_mismatch"
    models = KIT / "libs.tech/ngspice/models"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner_name}" + (f" seed {seed}" if seed is not None else " nominal"),
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}{mismatch}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}{mismatch}",
        f".option seed={seed or 1} {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(inlined(path) + "\n" for path in schematic_files()))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), SPICE_USERINIT_DIR=str(folder))
    return Setup(header, netlist, folder, seed or 1, environment)


def inlined(path, seen=None):
    """A cell file with its relative includes written out, each file once."""
    seen = set() if seen is None else seen
    seen.add(path.resolve())
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not match.group(1).startswith(("/", "$")):
            other = (path.parent / match.group(1)).resolve()
            if not other.exists():
                raise ModelError(f"{path}: included file {match.group(1)} is missing")
            lines.append(inlined(other, seen) if other not in seen else "")
        else:
            lines.append(line)
    return "\n".join(lines)


def signoff_setup():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; outside signoff give --corner")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]), int(seed) if seed else 1, dict(os.environ))


# BLOCK DECKS
def deck_top(setup, title):
    return "\n".join([f"* {title}", f".include {setup.header}", f".include {setup.netlist}",
                      f".include {ROOT / 'cells/shatemp.spice'}", "VSUP vdd 0 dc {vdd} ac 1", ""])


def cco_input_device(setup):
    """The CCO's input diode as its cell draws it, the DC load of IPO and ICO."""
    text = setup.netlist.read_text()
    body = re.search(r"(?ims)^\.subckt\s+shatemp_cco\b(.*?)^\.ends", text)
    line = body and re.search(r"(?im)^xin\s+iin\s+iin\s+vss\s+vss\s+(sg13_lv_nmos\b[^;\n]*)", body.group(1))
    if not line:
        raise ModelError(f"{setup.netlist}: no input diode XIN in shatemp_cco")
    return line.group(1).strip()


def front_deck(setup, cal, swap, trim, nodeset, analysis, extra=""):
    levels = [f"ECAL cal 0 vdd 0 {cal}", f"ESWAP swap 0 vdd 0 {swap}"]
    levels += [f"ETRIM{bit} trim{bit} 0 vdd 0 {(trim >> bit) & 1}" for bit in range(8)]
    load = cco_input_device(setup)
    return deck_top(setup, f"front end, CAL {cal}, SWAP {swap}, TRIM {trim}") + f"""
XFRONT vdd 0 gm gm cal swap trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ipo ico shatemp_front
VMP ipo ipo_cco 0
VMC ico ico_cco 0

* CCO INPUT LOADS
* Each CCO input is loaded by a copy of its input diode, all the DC load it has, because the rings
* would only add a metastable point to every operating point of the sweep.
XLOADP ipo_cco ipo_cco 0 0 {load}
XLOADC ico_cco ico_cco 0 0 {load}
{extra}
* CONTROL LEVELS
{chr(10).join(levels)}

* OPERATING POINT AID
.nodeset v(xfront.xtrim.ya)={{vdd-0.4}} v(xfront.xtrim.yb)={{vdd-0.43}} v(xfront.xtrim.hsa)={{vdd}}
{nodeset}
.option rshunt=1e12

.control
set num_threads=1
{analysis}
.endc
.end
"""


def oscillator_deck(setup, currents, runs, checks=()):
    """Tran runs of the CCO pair: runs gives (temperature, gain floor in Hz per A) for every current."""
    lines = []
    for celsius, floor in runs:
        lines.append(f"option temp={celsius:g}")
        for index, current in enumerate(currents):
            stop = CCO_KICK + (CCO_SKIPPED + CCO_PERIODS + 1) / (floor * current)
            lines += [f"alter @iinp[dc] = {current:.6g}", f"alter @iinc[dc] = {current:.6g}",
                      f"tran 5n {stop:.4g}", f"write cco_{celsius:g}_{index}.raw v(fp) v(fc)"]

    # DAC CHECKS AT THE TOP CURRENT
    if checks:
        stop = CCO_KICK + (CCO_SKIPPED + CCO_PERIODS + 1) / (CCO_GAIN_FLOOR * currents[-1])
        lines += [f"option temp={ROOM:g}", f"alter @iinp[dc] = {currents[-1]:.6g}", f"alter @iinc[dc] = {currents[-1]:.6g}",
                  "let supply = v(vdd)[0]", "set supply = \"$&supply\""]
    for code in checks:
        lines += [f"alter @vdac{bit}[dc] = " + ("$supply" if (code >> bit) & 1 else "0") for bit in range(DAC_BITS)]
        lines += [f"tran 5n {stop:.4g}", f"write cco_code{code}.raw v(fp) v(fc)"]
    bits = [f"VDAC{bit} dac{bit} 0 {{{(DAC_CENTRE >> bit) & 1}*vdd}}" for bit in range(DAC_BITS)]
    return deck_top(setup, "CCO pair from bench currents") + f"""
IINP 0 ipo {currents[0]:.6g}
IINC 0 ico {currents[0]:.6g}
XOSC vdd 0 ipo ico dac0 dac1 dac2 dac3 dac4 dac5 fp fc shatemp_osc
XLOADFP fp 0 cparasitic c=5f ; counter input
XLOADFC fc 0 cparasitic c=5f

* DAC CODE
{chr(10).join(bits)}

* START
* From its DC point a ring starts after a delay that varies with the sample, so 20 fC kicks one node
* of each. A node held by .ic instead starts the rail far from its running level, and the input
* then takes ten periods to settle.
IKICKP 0 xosc.xccop.n1 pwl(0 0 1n 2u 11n 2u 12n 0)
IKICKC 0 xosc.xccoc.n1 pwl(0 0 1n 2u 11n 2u 12n 0)

.control
set num_threads=1
* Trap with 5 ns steps gives the ring's period within 1e-4 of gear with 2 ns steps.
option method=trap
save v(fp) v(fc) v(vdd)
{chr(10).join(lines)}
.endc
.end
"""


def dac_deck(setup, current):
    levels = []
    for bit in range(DAC_BITS):
        chosen = str((DAC_PROBES[-1] >> bit) & 1)
        for index in range(len(DAC_PROBES) - 2, -1, -1):
            chosen = f"(v(code) < {index + 0.5} ? {(DAC_PROBES[index] >> bit) & 1} : {chosen})"
        levels.append(f"BDAC{bit} dac{bit} 0 v = v(vdd)*{chosen}")
    saved = ["@n.xosc.xccop.xfix.nsg13_lv_nmos[ids]", "@n.xosc.xccoc.xfix.nsg13_lv_nmos[ids]"]
    saved += [f"@n.xosc.xdacc.xsr{bit}.nsg13_lv_nmos[ids]" for bit in range(DAC_BITS)]
    low, high = DAC_TEMPERATURES
    return deck_top(setup, "CCO mirrors and DAC at DC") + f"""
IINP 0 ipo {current:.6g}
IINC 0 ico {current:.6g}
XOSC vdd 0 ipo ico dac0 dac1 dac2 dac3 dac4 dac5 fp fc shatemp_osc
XLOADFP fp 0 cparasitic c=5f ; counter input
XLOADFC fc 0 cparasitic c=5f

* DAC CODE
* The sweep steps through codes 0, 1, 2, 4, 8, 16, 32 and 63: no unit, each bit alone, all units.
VCODE code 0 0
{chr(10).join(levels)}

.control
set num_threads=1
save {' '.join(saved)}
dc vcode 0 {len(DAC_PROBES) - 1} 1 temp {low:g} {high:g} {high - low:g}
write dac.raw {' '.join(saved)}
.endc
.end
"""


# NODESETS
# A nodeset of the other SWAP state sends Newton into gmin stepping, so the logic nodes that follow
# SWAP are left out. With CAL low SWAP also exchanges the converters' paired devices, whose nodes end
# in 1 and 2, so each such node starts at its partner's value. The new state then converges in tens
# of iterations. A change of CAL or TRIM moves too much for a nodeset to help.
CONTROL_NODES = re.compile(r"v\((cal|swap|trim\d|vdd)\)$")
STEERED_NODES = re.compile(r"v\(xfront\.(swapv|x(steer|ptat|ctat)\.(swapb|calb|crossb|directb|one_to_[pc]|x\w+\.mid))\)$")
PAIRED_NODE = re.compile(r"(v\(xfront\.x(?:ptat|ctat)\.[a-z]+)([12])\)$")


def nodeset(vectors, index, steered=False, exchanged=False):
    """.nodeset lines from point index of a sweep for a state that SWAP has steered, and whose converters it exchanged."""
    left_out = [CONTROL_NODES] + [STEERED_NODES] * steered
    values = []
    for name in vectors:
        if not name.startswith("v(") or "#" in name or any(pattern.match(name) for pattern in left_out):
            continue
        paired = PAIRED_NODE.match(name) if exchanged else None
        source = f"{paired.group(1)}{3 - int(paired.group(2))})" if paired else name
        values.append(f"{name}={vectors[source if source in vectors else name][index]:.7g}")
    return "".join(f".nodeset {' '.join(values[k:k + 40])}\n" for k in range(0, len(values), 40))


# FRONT END
@dataclass
class FrontState:
    """One CAL, SWAP and TRIM state over TEMPERATURES; into_p and into_c are the CCO input currents."""
    cal: int
    swap: int
    trim: int
    into_p: np.ndarray
    into_c: np.ndarray
    vsg: np.ndarray
    dvsg: np.ndarray
    vectors: dict

    @property
    def by_name(self):
        """(I_P, I_C): the PTAT current rises with temperature and the CTAT one falls, whichever input carries them."""
        rising = [bool(current[-1] > current[0]) for current in (self.into_p, self.into_c)]
        if rising == [True, False]:
            return self.into_p, self.into_c
        if rising == [False, True]:
            return self.into_c, self.into_p
        raise ModelError(f"SWAP {self.swap}, TRIM {self.trim}: the CCO inputs do not carry one PTAT and one CTAT current")


def sweep_front(setup, name, cal, swap, trim, seeded):
    run_deck(setup, name, front_deck(setup, cal, swap, trim, seeded, f"dc temp -40 125 5\nwrite {name}.raw"))
    wanted = ["temp-sweep", "i(vmp)", "i(vmc)", "v(xfront.a)", "v(xfront.c)", "v(xfront.t)"] + [n for pair in SETTLED for n in pair[:2]]
    vectors = read_vectors(setup.folder / f"{name}.raw", wanted)
    if vectors["temp-sweep"].size != TEMPERATURES.size or not np.allclose(vectors["temp-sweep"], TEMPERATURES):
        raise ModelError(f"{name}: the sweep did not run -40 to 125 C in steps of 5 C")
    return vectors


def front_problem(name, vectors):
    """Why a sweep can't be used (a point not settled, the core not biased, a jump), or None."""
    for first, second, limit in SETTLED:
        apart = np.abs(vectors[first] - vectors[second])
        if np.any(apart > limit):
            where = TEMPERATURES[np.argmax(apart)]
            return f"{name}: {first} and {second} are {apart.max() * 1e3:.1f} mV apart at {where:g} C, not settled"
    into_p, into_c = vectors["i(vmp)"], vectors["i(vmc)"]
    if np.any(into_p < 0.2e-6) or np.any(into_c < 0.2e-6):
        return f"{name}: a CCO input carries under 0.2 uA, the core is not biased"
    for current in (into_p, into_c):
        bend = np.abs(np.diff(current, 2)) / current[1:-1]
        if np.any(bend > SMOOTH):
            where = TEMPERATURES[1 + np.argmax(bend)]
            return f"{name}: a CCO input current jumps at {where:g} C, the sweep changed state"
    return None


def simulate_front(setup, cal, swap, trim, start=None):
    """Sweep one state from -40 to 125 C and check that every point settled.

    start, a state with the same CAL and TRIM, seeds the nodes from its -40 C point.
    """
    name = f"front_cal{cal}_swap{swap}_trim{trim}"
    seeded = ""
    if start is not None:
        if (start.cal, start.trim) != (cal, trim):
            raise ModelError("a nodeset serves only a state that differs from its own in SWAP")
        seeded = nodeset(start.vectors, 0, start.swap != swap, start.swap != swap and not cal)
    vectors = sweep_front(setup, name, cal, swap, trim, seeded)
    problem = front_problem(name, vectors)
    if problem:
        # The sweep's first point is its operating point, which ngspice may take from a transient
        # run that ends before the trim reference's nA loop has settled; Newton then reaches the
        # biased state by the next point. A sweep that fails its checks is run once more with every
        # node set from that point, -35 C, and fails if it still does.
        vectors = sweep_front(setup, name, cal, swap, trim, nodeset(vectors, 1))
        problem = front_problem(name, vectors)
    if problem:
        raise ModelError(problem)
    into_p, into_c = vectors["i(vmp)"], vectors["i(vmc)"]
    return FrontState(cal, swap, trim, into_p, into_c, vectors["v(xfront.t)"],
                      vectors["v(xfront.a)"] - vectors["v(xfront.c)"], vectors)


def at_temperature(values, celsius):
    return float(np.interp(celsius, TEMPERATURES, values))


# OSCILLATORS
@dataclass
class Oscillators:
    """ln f of each CCO as a polynomial in ln I at each of CCO_TEMPERATURES, and the DAC gain per code.

    f_C(I, T, code) = F_C(I g(T, code)^kappa, T): the DAC scales CCO_C's mirror by g, measured at
    DC, and kappa is set by a frequency at another code. Between the simulated temperatures ln f is
    interpolated quadratically in T.
    """
    currents: np.ndarray
    f_p: np.ndarray  # [temperature, current]
    f_c: np.ndarray
    dac_gain: np.ndarray  # [DAC temperature, code], 1 at code 32
    dac_exponent: float = 1.0

    def _curve(self, table, current, celsius):
        logs = [np.polyval(np.polyfit(np.log(self.currents), np.log(row), self.currents.size - 1), np.log(current))
                for row in table]
        weights = _lagrange(np.asarray(CCO_TEMPERATURES), celsius)
        return np.exp(sum(weight * value for weight, value in zip(weights, logs)))

    def gain(self, celsius, code):
        """g(T, code), linear in T between the DAC temperatures."""
        code = np.asarray(code)
        if np.any((code < 0) | (code >= DAC_CODES)):
            raise ModelError(f"DAC code {code} outside 0 to {DAC_CODES - 1}")
        low, high = DAC_TEMPERATURES
        share = (celsius - low) / (high - low)
        return (1 - share) * self.dac_gain[0, code] + share * self.dac_gain[1, code]

    def frequency_p(self, current, celsius):
        """f_P(I, T)."""
        return self._curve(self.f_p, current, celsius)

    def frequency_c(self, current, celsius, code=DAC_CENTRE):
        """f_C(I, T, code)."""
        return self._curve(self.f_c, np.asarray(current) * self.gain(celsius, code) ** self.dac_exponent, celsius)

    def slope(self, current, celsius):
        """d ln f / d ln I of the pair's mean curve."""
        step = 1e-3

        def mean(i):
            return np.log(self.frequency_p(i, celsius) + self.frequency_c(i, celsius))
        return (mean(current * (1 + step)) - mean(current * (1 - step))) / (2 * step)


def _lagrange(nodes, x):
    weights = []
    for j, node in enumerate(nodes):
        others = np.delete(nodes, j)
        weights.append(np.prod([(x - other) / (node - other) for other in others], axis=0))
    return weights


def current_grid(states, margin=GRID_MARGIN, points=GRID_POINTS):
    """Currents for the CCO runs, geometric, spanning every current the model reads with a margin."""
    values = np.concatenate([np.concatenate([state.into_p, state.into_c]) for state in states])
    low, high = values.min() * (1 - margin), values.max() * (1 + margin)
    return np.geomspace(low, high, points)


def simulate_oscillators(setup, currents, dac):
    """CCO curves at code 32, the DAC's exponent from code 0, and the model's error at code 63 in %.

    The 25 C runs are sized by CCO_GAIN_FLOOR, and the gains they measure size the runs at the ends.
    """
    run_deck(setup, "cco_room", oscillator_deck(setup, currents, [(ROOM, CCO_GAIN_FLOOR)], DAC_CHECKS))
    gains = [min(cco_frequencies(setup.folder / f"cco_{ROOM:g}_{column}.raw")) / current for column, current in enumerate(currents)]
    floor = max(CCO_GAIN_FLOOR, min(gains))
    ends = [(celsius, max(CCO_GAIN_FLOOR, share * floor)) for celsius, share in CCO_END_SHARES.items()]
    run_deck(setup, "cco_ends", oscillator_deck(setup, currents, ends))
    table = {"p": np.zeros((len(CCO_TEMPERATURES), currents.size)), "c": np.zeros((len(CCO_TEMPERATURES), currents.size))}
    for row, celsius in enumerate(CCO_TEMPERATURES):
        for column in range(currents.size):
            f_p, f_c = cco_frequencies(setup.folder / f"cco_{celsius:g}_{column}.raw")
            table["p"][row, column], table["c"][row, column] = f_p, f_c
    oscillators = Oscillators(currents, table["p"], table["c"], dac)
    first, second = (cco_frequencies(setup.folder / f"cco_code{code}.raw")[1] for code in DAC_CHECKS)
    oscillators.dac_exponent = dac_exponent(oscillators, currents[-1], DAC_CHECKS[0], first)
    predicted = oscillators.frequency_c(currents[-1], ROOM, DAC_CHECKS[1])
    return oscillators, 100 * (predicted / second - 1)


def dac_exponent(oscillators, current, code, measured):
    """kappa in f_C = F_C(I g^kappa): the DAC moves the ring a little less than the input does, because
    the restorer's sink follows the input alone."""
    low, high = 0.5, 1.5
    for _ in range(50):
        oscillators.dac_exponent = 0.5 * (low + high)
        if (oscillators.frequency_c(current, ROOM, code) > measured) == (oscillators.gain(ROOM, code) < 1):
            low = oscillators.dac_exponent
        else:
            high = oscillators.dac_exponent
    if not 0.51 < oscillators.dac_exponent < 1.49:
        raise ModelError(f"the DAC's frequency exponent runs to the edge of its range, {oscillators.dac_exponent:.3f}")
    return oscillators.dac_exponent


def cco_frequencies(path):
    """Mean frequencies of FP and FC over the whole periods that follow the first CCO_SKIPPED."""
    vectors = read_vectors(path, ["time", "v(fp)", "v(fc)"])
    level = 0.5 * (vectors["v(fp)"].max() + vectors["v(fp)"].min())
    found = []
    for name in ("v(fp)", "v(fc)"):
        try:
            rising = crossings(vectors["time"], vectors[name], float(level), "rising")
        except EdgeError as error:
            raise ModelError(f"{path}: {name}: {error}") from None
        if rising.size < CCO_SKIPPED + CCO_PERIODS + 1:
            raise ModelError(f"{path}: {name} has {rising.size} rising edges, {CCO_SKIPPED + CCO_PERIODS + 1} are needed")
        counted = rising[CCO_SKIPPED:]
        found.append((counted.size - 1) / (counted[-1] - counted[0]))
    return found


def simulate_dac(setup, current):
    """g(T, code) from the mirror currents at DC, fixed units plus the DAC weights steered to RS, over code 32.

    Each weight is measured alone and the codes are built by superposition. The ring sits at its
    DC point here, and a sweep through all 64 codes sends every point into gmin stepping.
    Returns the gains, the superposition residual at code 63 in %, and CCO_C over CCO_P at code 32.
    """
    run_deck(setup, "dac", dac_deck(setup, current))
    names = ["@n.xosc.xccoc.xfix.nsg13_lv_nmos[ids]"] + [f"@n.xosc.xdacc.xsr{bit}.nsg13_lv_nmos[ids]" for bit in range(DAC_BITS)]
    names = [f"i({name})" for name in names]
    vectors = read_vectors(setup.folder / "dac.raw", names + ["i(@n.xosc.xccop.xfix.nsg13_lv_nmos[ids])"])
    probes = len(DAC_PROBES)
    total = sum(vectors[name] for name in names)
    if total.size != probes * len(DAC_TEMPERATURES):
        raise ModelError(f"dac.raw holds {total.size} points, not {probes * len(DAC_TEMPERATURES)}")
    total = total.reshape(len(DAC_TEMPERATURES), probes)
    weights = total[:, 1:1 + DAC_BITS] - total[:, :1]
    if np.any(weights <= 0):
        raise ModelError("a DAC bit adds no current to CCO_C's mirror")
    bits = (np.arange(DAC_CODES)[:, None] >> np.arange(DAC_BITS)) & 1
    built = total[:, :1] + weights @ bits.T
    residual = 100 * float(np.max(np.abs(built[:, -1] / total[:, -1] - 1)))
    fixed_p = vectors["i(@n.xosc.xccop.xfix.nsg13_lv_nmos[ids])"].reshape(len(DAC_TEMPERATURES), probes)[:, 0]
    return built / built[:, DAC_CENTRE:DAC_CENTRE + 1], residual, built[:, DAC_CENTRE] / fixed_p


def dac_linearity(gain):
    """Mean step in % and worst DNL in LSB over both DAC temperatures."""
    steps = np.diff(gain, axis=1)
    mean = (gain[:, -1] - gain[:, 0]) / (DAC_CODES - 1)
    return 100 * float(mean.mean()), float(np.max(np.abs(steps / mean[:, None] - 1)))


# COUNTING
def counts(frequency, cycles, phase=None):
    """Edges of both polarities in a window of cycles reference cycles; integer when a phase in [0, 1) is given."""
    edges = 2 * np.asarray(frequency, dtype=float) * cycles * CLOCK
    if phase is None:
        return edges
    return np.floor(np.asarray(phase) + edges)


def search(frequency_p, frequency_c, copies, generator):
    """DAC code of the 512-cycle search from bit 5 down, with integer counts and the centred compare.

    copies gives (into CCO_P, into CCO_C) for SWAP low and high; frequency_c takes the code.
    """
    code, trial = 0, 1 << (DAC_BITS - 1)
    while trial:
        code |= trial
        count_p = sum(counts(frequency_p(into_p), SEARCH_HALF_CYCLES, generator.uniform()) for into_p, _ in copies)
        count_c = sum(counts(frequency_c(into_c, code), SEARCH_HALF_CYCLES, generator.uniform()) for _, into_c in copies)
        if 800 * count_c > 801 * count_p:
            code &= ~trial
        trial >>= 1
    return code


def chopped_ratio(frequency_p, frequency_c, halves, generator=None, cycles=COUNTED_CYCLES):
    """mu = N_P / (N_P + lambda N_C) over one chopped window.

    halves gives (I_P, I_C) for SWAP low and high. With SWAP low CCO_P carries I_P, with SWAP high
    CCO_C does, and N_P and N_C sum the counts by current. Without a generator counts are not quantized.
    """
    (ip_low, ic_low), (ip_high, ic_high) = halves

    def phase():
        return None if generator is None else generator.uniform(size=np.shape(ip_low))
    count_p = counts(frequency_p(ip_low), cycles, phase()) + counts(frequency_c(ip_high), cycles, phase())
    count_c = counts(frequency_c(ic_low), cycles, phase()) + counts(frequency_p(ic_high), cycles, phase())
    return count_p / (count_p + reading_constants().lam * count_c)


def quantization_rms(frequencies, generator, draws=400, cycles=COUNTED_CYCLES):
    """Rms reading change from integer counts, each with its own random phase.

    frequencies are f_P(I_P) and f_C(I_P) (N_P), then f_C(I_C) and f_P(I_C) (N_C), in the halves' order.
    """
    edges = [counts(frequency, cycles) for frequency in frequencies]
    shape = (draws,) + np.shape(edges[0])
    quantized = [np.floor(generator.uniform(size=shape) + value) for value in edges]
    lam = reading_constants().lam
    exact = reading((edges[0] + edges[1]) / (edges[0] + edges[1] + lam * (edges[2] + edges[3])))
    counted = reading((quantized[0] + quantized[1]) / (quantized[0] + quantized[1] + lam * (quantized[2] + quantized[3])))
    return np.sqrt(np.mean((counted - exact) ** 2, axis=0))


def reading_constants():
    return Constants(a=constants.A, b=constants.B, c2=constants.C2, lam=constants.LAMBDA)


def reading(mu):
    """T = A mu + B + C2 mu^2."""
    return temperature(np.asarray(mu), reading_constants())


def reading_gain(mu):
    """dT/dmu."""
    values = reading_constants()
    return values.a + 2 * values.c2 * np.asarray(mu)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("errors are empty or not finite")
    return float(errors.flat[np.argmax(np.abs(errors))])


def nearest_trim(codes, readings, target=ROOM):
    """The TRIM code whose reading is nearest target, on the line through the two measured codes nearest it."""
    codes, readings = np.asarray(codes, dtype=float), np.asarray(readings, dtype=float)
    if codes.size < 2 or codes.size != readings.size or np.unique(codes).size != codes.size:
        raise ModelError("the trim search needs two or more different codes, each with its reading")
    order = np.argsort(np.abs(readings - target))[:2]
    (c0, c1), (r0, r1) = codes[order], readings[order]
    if r1 == r0:
        raise ModelError(f"TRIM {c0:g} and {c1:g} read the same, so the trim has no step")
    code = c0 + (target - r0) * (c1 - c0) / (r1 - r0)
    return int(np.clip(np.rint(code), 0, TRIM_CODES - 1)), float(abs((r1 - r0) / (c1 - c0)))


# NOISE
def window_variance(frequency, density, window=NOISE_WINDOW):
    """Variance of one window's mean, as half the variance of the step between neighbouring windows.

    The kernel 2 sin^4(pi f T)/(pi f T)^2 is the white-noise variance S/(2T) at high frequency and
    keeps a 1/f part finite. Above 20/T it is replaced by its mean, 3/4/(pi f T)^2.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise spectrum is empty, unordered or not finite")
    corner = 20 / window
    fine = np.linspace(frequency[0], min(corner, frequency[-1]), 200001)
    coarse = np.geomspace(min(corner, frequency[-1]), frequency[-1], 2001)

    def spectrum(grid):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    x = np.pi * fine * window
    low = np.trapezoid(spectrum(fine) * 2 * np.sin(x) ** 4 / x ** 2, fine)
    high = np.trapezoid(spectrum(coarse) * 0.75 / (np.pi * coarse * window) ** 2, coarse)
    return float(low + high)


def noise_deck(setup, front, into_p, into_c, start):
    """I_P and I_C as voltages through CCVS elements, and their relative difference."""
    extra = f"""
* NOISE OUTPUTS
HNP np 0 VMP 1
HNC nc 0 VMC 1
ERATIO nr nx np 0 {1 / into_p:.6g}
EMINUS nx 0 nc 0 {-1 / into_c:.6g}
"""
    analysis = f"""option temp={ROOM:g}
noise v(np) vsup dec 10 1 1e8
setplot noise1
print onoise_spectrum > noise_p.txt
noise v(nc) vsup dec 10 1 1e8
setplot noise3
print onoise_spectrum > noise_c.txt
noise v(nr) vsup dec 10 1 1e8 1
setplot noise5
write noise_ratio.raw"""
    return front_deck(setup, front.cal, front.swap, front.trim, start, analysis, extra)


def read_spectrum(path):
    text = Path(path).read_text() if Path(path).exists() else ""
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s*$", text)
    if len(rows) < 10:
        raise ModelError(f"{path}: no noise spectrum")
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


def simulate_noise(setup, front):
    """Window variances of I_P/I_P0, I_C/I_C0 and their difference at 25 C, and the poly resistors' share."""
    index = int(np.argmin(np.abs(TEMPERATURES - ROOM)))
    into_p, into_c = at_temperature(front.into_p, ROOM), at_temperature(front.into_c, ROOM)
    output = run_deck(setup, "noise", noise_deck(setup, front, into_p, into_c, nodeset(front.vectors, index)))
    if "using sparse" not in output.lower():
        raise ModelError("the noise run did not use the Sparse solver, and KLU gives wrong noise")
    variance_p = window_variance(*read_spectrum(setup.folder / "noise_p.txt")) / into_p ** 2
    variance_c = window_variance(*read_spectrum(setup.folder / "noise_c.txt")) / into_c ** 2
    frequency, names, table = read_noise(setup.folder / "noise_ratio.raw")
    if "onoise_spectrum" not in names:
        raise ModelError("noise_ratio.raw has no onoise_spectrum")
    variance_ratio = window_variance(frequency, table[:, names.index("onoise_spectrum")])
    # A poly resistor is an r3_cmc device, which reports a body thermal noise part.
    resistors = {name.rsplit("_body thermal noise", 1)[0] for name in names if name.endswith("_body thermal noise")}
    columns = [index for index, name in enumerate(names) if name in resistors]
    if not columns:
        raise ModelError("the noise run lists no resistor")
    share = window_variance(frequency, np.sqrt(np.sum(table[:, columns] ** 2, axis=1))) / variance_ratio
    if not share > 0:
        raise ModelError("the poly resistors make no noise in .noise, so the figure cannot be trusted")
    if front.by_name[0] is not front.into_p:
        variance_p, variance_c = variance_c, variance_p
    return variance_p, variance_c, variance_ratio, share


# MODEL RUN
def parallel(tasks):
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def ideal_pair(oscillators):
    """Two equal CCOs on the mean curve of the pair at code 32."""
    def mean(current, celsius):
        return 0.5 * (oscillators.frequency_p(current, celsius) + oscillators.frequency_c(current, celsius))
    return mean


def sweep_reading(oscillators, low, high, code, ctat=None, unchopped=False):
    """Reading and mu over TEMPERATURES from the front-end states at SWAP low and high, the DAC at code.

    code None puts two equal CCOs on the pair's mean curve. ctat replaces I_C of both halves, and
    unchopped has CCO_P carry I_P and CCO_C carry I_C in both.
    """
    (ip_low, ic_low), (ip_high, ic_high) = low.by_name, high.by_name
    if ctat is not None:
        ic_low, ic_high = ctat
    if code is None:
        pair = ideal_pair(oscillators)

        def f_p(current):
            return pair(current, TEMPERATURES)
        f_c = f_p
    else:
        def f_p(current):
            return oscillators.frequency_p(current, TEMPERATURES)

        def f_c(current):
            return oscillators.frequency_c(current, TEMPERATURES, code)
    if unchopped:
        mean_p, mean_c = 0.5 * (ip_low + ip_high), 0.5 * (ic_low + ic_high)
        mu = f_p(mean_p) / (f_p(mean_p) + reading_constants().lam * f_c(mean_c))
    else:
        mu = chopped_ratio(f_p, f_c, ((ip_low, ic_low), (ip_high, ic_high)))
    return reading(mu), mu


def room_reading(oscillators, low, high, code):
    return at_temperature(sweep_reading(oscillators, low, high, code)[0], ROOM)


def calibrate(oscillators, cal_low, cal_high, celsius, generator):
    """Power-up search at celsius on the two I_B copies, and the CCO mismatch before and after it at I_B."""
    copies = [(at_temperature(state.into_p, celsius), at_temperature(state.into_c, celsius)) for state in (cal_low, cal_high)]
    code = search(lambda current: oscillators.frequency_p(current, celsius),
                  lambda current, trial: oscillators.frequency_c(current, celsius, trial), copies, generator)
    bias = float(np.mean(copies))
    f_p = oscillators.frequency_p(bias, celsius)
    before = 100 * (oscillators.frequency_c(bias, celsius, DAC_CENTRE) / f_p - 1)
    after = 100 * abs(oscillators.frequency_c(bias, celsius, code) / f_p - 1)
    return code, before, after


def find_trim(setup, oscillators, untrimmed, code_of_room):
    """Trimmed SWAP-low and SWAP-high states: a first code from the design step, then the measured one.

    The readings at 25 C take the DAC code of a power-up at 25 C.
    """
    low, high = untrimmed
    tried = {TRIM_CENTRE: untrimmed}
    readings = {TRIM_CENTRE: room_reading(oscillators, low, high, code_of_room)}

    # FIRST GUESS
    # The trim is a shift of V_SG, so I_C moves by G_C times the shift.
    def shifted(delta):
        ctat = [state.by_name[1] * (1 - delta / state.vsg) for state in (low, high)]
        return at_temperature(sweep_reading(oscillators, low, high, code_of_room, ctat)[0], ROOM) - ROOM
    shift_low, shift_high = -0.06, 0.06
    if shifted(shift_low) * shifted(shift_high) > 0:
        raise ModelError("a V_SG shift of 60 mV either way does not bring the reading to 25 C")
    for _ in range(40):
        middle = 0.5 * (shift_low + shift_high)
        if shifted(middle) * shifted(shift_low) > 0:
            shift_low = middle
        else:
            shift_high = middle
    code = int(np.clip(np.rint(TRIM_CENTRE + middle / TRIM_STEP), 0, TRIM_CODES - 1))

    # MEASURED STEP
    # A new code starts from scratch: with the decode's nodes left out, a nodeset of another code
    # still ends in gmin stepping, and takes longer than none.
    for _ in range(5):
        if code in tried:
            break
        state_low = simulate_front(setup, 0, 0, code)
        state_high = simulate_front(setup, 0, 1, code, state_low)
        tried[code] = (state_low, state_high)
        readings[code] = room_reading(oscillators, state_low, state_high, code_of_room)
        code = nearest_trim(list(readings), list(readings.values()))[0]
    else:
        raise ModelError("the trim search did not settle on a code in five runs")
    best = min(readings, key=lambda known: abs(readings[known] - ROOM))
    return best, tried[best]


def covered(states, grid):
    """Raise unless every CCO input current of these states lies on the CCO grid."""
    for state in states:
        for current in (state.into_p, state.into_c):
            if current.min() < grid[0] or current.max() > grid[-1]:
                raise ModelError(f"CAL {state.cal}, SWAP {state.swap}, TRIM {state.trim} gives a CCO current off the"
                                 f" simulated {grid[0] * 1e6:.3f} to {grid[-1] * 1e6:.3f} uA")


def figures_of_run(setup, out=None):
    started = time.process_time()
    generator = np.random.default_rng(setup.seed)

    # SWAP LOW, CALIBRATION COPIES, DAC
    low, cal_low, (dac_gain, dac_superposition, mirror_ratio) = parallel([
        lambda: simulate_front(setup, 0, 0, TRIM_CENTRE),
        lambda: simulate_front(setup, 1, 0, TRIM_CENTRE),
        lambda: simulate_dac(setup, 0.85e-6)])

    # SWAP HIGH, CCO PAIR
    grid = current_grid([low, cal_low])
    high, cal_high, (oscillators, dac_check) = parallel([
        lambda: simulate_front(setup, 0, 1, TRIM_CENTRE, low),
        lambda: simulate_front(setup, 1, 1, TRIM_CENTRE, cal_low),
        lambda: simulate_oscillators(setup, grid, dac_gain)])
    covered([high, cal_high], grid)

    # POWER-UP SEARCHES
    searches = {celsius: calibrate(oscillators, cal_low, cal_high, celsius, generator) for celsius in POWER_UP}
    codes = {celsius: result[0] for celsius, result in searches.items()}
    room_code = calibrate(oscillators, cal_low, cal_high, ROOM, generator)[0]

    # TRIM AND NOISE
    trim, (trim_low, trim_high) = find_trim(setup, oscillators, (low, high), room_code)
    covered([trim_low, trim_high], grid)
    variance_p, variance_c, variance_ratio, resistor_share = simulate_noise(setup, trim_low)

    # READINGS
    trimmed = {celsius: sweep_reading(oscillators, trim_low, trim_high, code)[0] - TEMPERATURES for celsius, code in codes.items()}
    untrimmed = {celsius: sweep_reading(oscillators, low, high, code)[0] - TEMPERATURES for celsius, code in codes.items()}

    # BUDGET
    # Each term is the worst change of the trimmed error over the sweep when that part is made ideal.
    front_error, mu = sweep_reading(oscillators, trim_low, trim_high, None)
    front_error = front_error - TEMPERATURES
    unchopped = [sweep_reading(oscillators, trim_low, trim_high, code, unchopped=True)[0] - TEMPERATURES for code in codes.values()]
    line = np.polyval(np.polyfit(TEMPERATURES, front_error, 1), TEMPERATURES)
    gain_c = [state.by_name[1] / state.vsg for state in (low, high)]
    injected = [(plain.by_name[1] - trimmed_state.by_name[1]) / gain
                for plain, trimmed_state, gain in zip((low, high), (trim_low, trim_high), gain_c)]
    held = [plain.by_name[1] - gain * at_temperature(volts, ROOM) for plain, gain, volts in zip((low, high), gain_c, injected)]
    drift = [sweep_reading(oscillators, trim_low, trim_high, code)[0] - sweep_reading(oscillators, trim_low, trim_high, code, held)[0]
             for code in codes.values()]

    # RESOLUTION
    (ip_low, ic_low), (ip_high, ic_high) = trim_low.by_name, trim_high.by_name
    code = codes[POWER_UP[0]]
    frequencies = [oscillators.frequency_p(ip_low, TEMPERATURES), oscillators.frequency_c(ip_high, TEMPERATURES, code),
                   oscillators.frequency_c(ic_low, TEMPERATURES, code), oscillators.frequency_p(ic_high, TEMPERATURES)]
    quantization = float(np.max(quantization_rms(frequencies, generator)))
    room = int(np.argmin(np.abs(TEMPERATURES - ROOM)))
    slope_p, slope_c = oscillators.slope(ip_low[room], ROOM), oscillators.slope(ic_low[room], ROOM)
    covariance = 0.5 * (variance_p + variance_c - variance_ratio)
    variance_mu = slope_p ** 2 * variance_p + slope_c ** 2 * variance_c - 2 * slope_p * slope_c * covariance
    thermal = float(reading_gain(mu[room]) * mu[room] * (1 - mu[room]) * np.sqrt(max(variance_mu, 0.0)))

    # FIGURES
    ptat, ctat = low.by_name
    bias = 0.5 * (cal_low.into_p + cal_low.into_c)
    dac_step, dac_dnl = dac_linearity(dac_gain)
    figures = {
        "error_trimmed_c": abs(worst([worst(errors) for errors in trimmed.values()])),
        "error_trimmed_signed_c": worst([worst(errors) for errors in trimmed.values()]),
        "error_untrimmed_c": worst([worst(errors) for errors in untrimmed.values()]),
        "cco_residual_pct": max(result[2] for result in searches.values()),
        "cco_mismatch_pct": worst([result[1] for result in searches.values()]),
        "resolution_c": math.hypot(quantization, thermal),
        "thermal_noise_c": thermal,
        "quantization_c": quantization,
        "code_cold": codes[POWER_UP[0]],
        "code_hot": codes[POWER_UP[1]],
        "trim_code": trim,
        "trim_mv": 1e3 * at_temperature(injected[0], ROOM),
        "trim_drift_mv": 1e3 * float(np.ptp(injected[0])),
        "error_trimmed_cold_code_c": worst(trimmed[POWER_UP[0]]),
        "error_trimmed_hot_code_c": worst(trimmed[POWER_UP[1]]),
        "budget_front_end_c": worst(front_error),
        "budget_curvature_c": worst(front_error - line),
        "budget_cco_chopped_c": worst([worst(errors - front_error) for errors in trimmed.values()]),
        "budget_cco_unchopped_c": worst([worst(errors - front_error) for errors in unchopped]),
        "budget_trim_drift_c": worst([worst(errors) for errors in drift]),
        "budget_trim_step_c": at_temperature(trimmed[POWER_UP[0]], ROOM),
        "budget_quantization_c": quantization,
        "budget_noise_c": thermal,
        "vsg_room_mv": 1e3 * at_temperature(low.vsg, ROOM),
        "dvsg_room_mv": 1e3 * at_temperature(low.dvsg, ROOM),
        "ptat_gain_us": 1e6 * at_temperature(ptat / low.dvsg, ROOM),
        "ctat_gain_us": 1e6 * at_temperature(ctat / low.vsg, ROOM),
        "ib_room_ua": 1e6 * at_temperature(bias, ROOM),
        "ib_drift_ppm_k": 1e6 * float(np.ptp(bias) / np.mean(bias) / np.ptp(TEMPERATURES)),
        "dac_step_pct": dac_step,
        "dac_dnl_lsb": dac_dnl,
        "dac_exponent": oscillators.dac_exponent,
        "dac_model_check_pct": dac_check,
        "dac_superposition_pct": dac_superposition,
        "mirror_mismatch_pct": worst(100 * (mirror_ratio - 1)),
        "noise_resistor_share": resistor_share,
    }
    if out is not None:
        write_curves(out, figures, oscillators, (low, high), (trim_low, trim_high), cal_low, trimmed, untrimmed, dac_gain)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    return figures


# CURVES
def write_curves(out, figures, oscillators, untrimmed, trimmed_states, calibration, trimmed, untrimmed_errors, dac_gain):
    """figures.csv, sweep.csv, cco.csv and dac.csv, and plots of the error, I_B and the CCO curves."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    with open(out / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        writer.writerows(figures.items())
    (ip_low, ic_low), (ip_high, ic_high) = untrimmed[0].by_name, untrimmed[1].by_name
    tc_low, tc_high = trimmed_states[0].by_name[1], trimmed_states[1].by_name[1]
    bias = 0.5 * (calibration.into_p + calibration.into_c)
    columns = {
        "temp_c": TEMPERATURES, "ip_swap_low_ua": 1e6 * ip_low, "ip_swap_high_ua": 1e6 * ip_high,
        "ic_swap_low_ua": 1e6 * ic_low, "ic_swap_high_ua": 1e6 * ic_high,
        "ic_trimmed_swap_low_ua": 1e6 * tc_low, "ic_trimmed_swap_high_ua": 1e6 * tc_high,
        "vsg_mv": 1e3 * untrimmed[0].vsg, "dvsg_mv": 1e3 * untrimmed[0].dvsg, "ib_ua": 1e6 * bias,
    }
    for celsius, errors in trimmed.items():
        columns[f"error_trimmed_code_{celsius:g}c"] = errors
    for celsius, errors in untrimmed_errors.items():
        columns[f"error_untrimmed_code_{celsius:g}c"] = errors
    write_columns(out / "sweep.csv", columns)
    grid = np.geomspace(oscillators.currents[0], oscillators.currents[-1], 30)
    curves = {"current_ua": 1e6 * grid}
    for celsius in CCO_TEMPERATURES:
        curves[f"f_p_{celsius:g}c_mhz"] = 1e-6 * oscillators.frequency_p(grid, celsius)
        curves[f"f_c_{celsius:g}c_mhz"] = 1e-6 * oscillators.frequency_c(grid, celsius)
    write_columns(out / "cco.csv", curves)
    write_columns(out / "dac.csv", {"code": np.arange(DAC_CODES), **{f"gain_{celsius:g}c": dac_gain[row]
                                                                  for row, celsius in enumerate(DAC_TEMPERATURES)}})

    figure, axis = pyplot.subplots(figsize=(6, 4))
    for celsius, errors in trimmed.items():
        axis.plot(TEMPERATURES, errors, label=f"power-up code at {celsius:g} C")
    axis.set(xlabel="temperature (C)", ylabel="reading error after trim (C)", title=f"TRIM {figures['trim_code']}")
    axis.grid(True)
    axis.legend()
    figure.savefig(out / "error.png", dpi=120, bbox_inches="tight")
    figure, axis = pyplot.subplots(figsize=(6, 4))
    axis.plot(TEMPERATURES, 1e6 * bias)
    axis.set(xlabel="temperature (C)", ylabel="I_B (uA), mean of the two copies")
    axis.grid(True)
    figure.savefig(out / "ib.png", dpi=120, bbox_inches="tight")
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for celsius in CCO_TEMPERATURES:
        axis.plot(curves["current_ua"], curves[f"f_p_{celsius:g}c_mhz"], label=f"CCO_P {celsius:g} C")
        axis.plot(curves["current_ua"], curves[f"f_c_{celsius:g}c_mhz"], "--", label=f"CCO_C {celsius:g} C")
    axis.plot(1e6 * oscillators.currents, 1e-6 * oscillators.f_p[1], "o", color="black", label="simulated, 25 C")
    axis.set(xlabel="input current (uA)", ylabel="frequency (MHz)")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.savefig(out / "cco.png", dpi=120, bbox_inches="tight")
    pyplot.close("all")


def write_columns(path, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(columns))
        writer.writerows(zip(*(np.asarray(values).tolist() for values in columns.values())))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shatemp.model")
    parser.add_argument("--corner", help="run outside signoff at this corner of signoff/shatemp.limits.toml")
    parser.add_argument("--seed", type=int, help="mismatch seed outside signoff; nominal models without it")
    parser.add_argument("--out", type=Path, help="folder for the figures, curves and plots")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            out = args.out or ROOT / "build/model" / args.corner
            setup = local_setup(args.corner, args.seed, out / "runs")
        else:
            setup, out = signoff_setup(), args.out
        figures = figures_of_run(setup, out)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
