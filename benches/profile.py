#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/conversion.sp"
HIERARCHY = ROOT / "cells/shatemp.spice"
STRETCH = "40u"  # supply ramp, reset and 29 us of the settle phase with both CCOs running
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
BLOCKS = {"core": "xfront.xcore", "ptat": "xfront.xptat", "ctat": "xfront.xctat", "trim": "xfront.xtrim",
          "steer": "xfront.xsteer", "cco_p": "xosc.xccop", "cco_c": "xosc.xccoc", "dac": "xosc.xdacc"}
RUSAGE = {
    "cpu_s": r"Transient analysis time = (\S+)",
    "load_s": r"Transient load time = (\S+)",
    "factor_s": r"Transient factor time = (\S+)",
    "solve_s": r"Transient solve time = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
    "equations": r"Circuit Equations = (\S+)",
    "fill_ins": r"Circuit fill-in non-zeroes = (\S+)",
}
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                         r"unable to open|no such vector|transient op failed")


class ProfileError(Exception):
    pass


def seconds(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# DECK
def stretch_deck(folder, header, netlist):
    """The conversion deck with signoff's header and cells, cut to the stretch, with rusage after it."""
    lines = [f"* conversion deck, first {STRETCH}", f".include {header}", f".include {netlist}", f".include {HIERARCHY}"]
    tran = 0
    for line in statements(DECK.read_text(), comments=True)[1:]:
        if re.match(r"(?i)\.(lib|end)\b|\.param vdd=|\.include \.\./cells/", line):
            continue
        line = re.sub(r"(?i)^\.include (\S+)", lambda m: f".include {DECK.parent / m.group(1)}", line)
        if "$ROOT/build/rtl/shatemp_ctrl.vvp" in line:
            # ngspice lowers the case of a path in sim_args, so the controller is linked into the run folder.
            link = folder / "controller.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / "build/rtl/shatemp_ctrl.vvp")
            line = line.replace("$ROOT/build/rtl/shatemp_ctrl.vvp", "./controller.vvp")
        if re.match(r"tran\s", line):
            line = re.sub(r"^tran (\S+) \S+", rf"tran \1 {STRETCH}", line) + "\nrusage all"
            tran += 1
        if re.match(r"(?i)write\s", line):
            continue
        lines.append(line)
    if tran != 1:
        raise ProfileError(f"{DECK} has {tran} tran lines, one expected")
    return "\n".join(lines + [".end", ""])


# DEVICE COUNT
def statements(text, comments=False):
    """Lines with their continuations joined; comments and blank lines kept only if asked."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif comments or (line.strip() and not line.startswith("*")):
            joined.append(line if comments else line.split(";")[0])
    return joined


def subcircuits(texts):
    found, name = {}, None
    for text in texts:
        for line in statements(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                # ngspice keeps the first definition of a name and ignores the others.
                name = words[1].lower() if words[1].lower() not in found else None
                if name:
                    found[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                found[name].append((words[0].lower(), model))
    return found


def mos_count(name, cells, depth=0):
    if depth > 20:
        raise ProfileError(f"subcircuit {name} nests too deep")
    count = 0
    for _, model in cells.get(name, []):
        if model in MOS_MODELS:
            count += 1
        elif model in cells:
            count += mos_count(model, cells, depth + 1)
    return count


def block_counts(netlist):
    cells = subcircuits([netlist.read_text(), HIERARCHY.read_text()])
    if "shatemp" not in cells:
        raise ProfileError("no shatemp subcircuit in the cells")
    counts = {}
    for block, path in BLOCKS.items():
        model = "shatemp"
        for instance in path.split("."):
            found = [child for child, kind in cells[model] if child == instance]
            if not found:
                raise ProfileError(f"no instance {path} under shatemp")
            model = dict(cells[model])[instance]
        counts[block] = mos_count(model, cells)
    counts["total"] = mos_count("shatemp", cells)
    return counts


# RUN
def usage(log):
    values = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, log)
        if not found:
            raise ProfileError(f"rusage printed no line for {name}")
        values[name] = float(found[-1])
    return values


def figures(values, counts):
    span = seconds(STRETCH) * 1e6
    accepted = values["points"] - values["rejected"]
    result = {
        "cpu_s_per_us": values["cpu_s"] / span,
        "points_per_us": accepted / span,
        "iterations_per_point": values["iterations"] / values["points"],
        "rejected_pct": 100 * values["rejected"] / values["points"],
        "load_ms_per_iteration": 1e3 * values["load_s"] / values["iterations"],
        "factor_ms_per_iteration": 1e3 * values["factor_s"] / values["iterations"],
        "load_pct": 100 * values["load_s"] / values["cpu_s"],
        "factor_pct": 100 * values["factor_s"] / values["cpu_s"],
        "solve_pct": 100 * values["solve_s"] / values["cpu_s"],
        "equations": values["equations"],
        "fill_ins": values["fill_ins"],
    }
    result.update({f"mos_{block}": count for block, count in counts.items()})
    return result


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ProfileError(f"{', '.join(missing)} not set; run it through signoff sim")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        deck = folder / "profile.sp"
        deck.write_text(stretch_deck(folder, os.environ["SIGNOFF_HEADER"], netlist))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "profile.log").write_text(log)
        found = SPICE_ERROR.search(log)
        if result.returncode or found:
            raise ProfileError(f"ngspice failed: {found.group(0).strip() if found else result.returncode}; see profile.log")
        values = figures(usage(log), block_counts(netlist))
    except (OSError, ValueError, ProfileError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
