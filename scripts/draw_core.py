import argparse
import json
import os
import subprocess
from collections import Counter, defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
TOP = "shatemp_core"
PORTS = "VDD VSS GD GM PC NB A C T XA XC XT".split()

# LAYERS
EXTBLOCK, PSD = (111, 0), (14, 0)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0))
LABEL = 25

# SPACINGS (um)
ITEM_GAP = 1.0
CLEAR = 1.0      # device top to the first lane
PITCH = 0.8      # lane to lane, and the least gap between two pieces in one lane
ROW_GAP = 2.5
TRUNK_PITCH = 1.0
WELL_MARGIN = 0.6


def mos(kind, width, length, columns, gates):
    """One active strip; columns and gates name the net of each diffusion and each finger."""
    gates = gates.split()
    total = round(width * len(gates), 4)
    return {"kind": kind, "params": {"w": f"{total:g}u", "l": f"{length:g}u", "ng": str(len(gates))},
            "columns": columns.split(), "gates": gates}


def resistor(kind, width, length, bends=0):
    params = {"w": f"{width:g}u", "l": f"{length:g}u"}
    return {"kind": kind, "params": params | {"b": str(bends)} if kind == "rppd" else params}


def tap(kind, length, net):
    return {"kind": kind, "params": {"w": "1u", "l": f"{length:g}u"}, "net": net}


def gap(width):
    return {"gap": width}


def resistor_array(units, pattern, chains):
    """One unit per letter of pattern, in a row. Each chain lists the nets that its letter's units join in series."""
    seen, items = Counter(), []
    for letter in pattern.replace(" ", ""):
        nets = chains.get(letter, ["VSS"] * 99)
        items.append(units[letter] | {"ends": nets[seen[letter]:seen[letter] + 2]})
        seen[letter] += 1
    for letter, nets in chains.items():
        assert seen[letter] == len(nets) - 1, f"{letter}: {seen[letter]} units for {len(nets)} nets"
    return items


def dtmost_row(pattern, finger):
    """DTMOST units (gate, drain and well at VSS) between n-well ties; X is a dummy, any other word its source net."""
    items = [tap("ntap1", finger, "VSS")]
    for word in pattern.split():
        source = "VSS" if word == "X" else word
        items += [mos("pmos", finger, 4, f"{source} VSS {source} VSS {source}", "VSS VSS VSS VSS"),
                  tap("ntap1", finger, "VSS")]
    return items


def dummy_row(units, finger):
    """Thin dummies above and below the array: one gate over the footprint of a unit's four fingers.

    Each extracted finger is a transistor of its own in every simulation, so one gate of 17.14 um
    takes the place of four of 4 um, over the same active strip (18.44 um wide either way)."""
    items = [tap("ntap1", finger, "VSS")]
    for _ in range(units):
        items += [mos("pmos", finger, 17.14, "VSS VSS", "VSS"), tap("ntap1", finger, "VSS")]
    return items


# PLACEMENT, BOTTOM ROW FIRST
# DTMOST array: D1 (A) and D_T (T) in the middle column of the eight D8 units (C), dummies (X) all round.
# The cascode replica D_R (TR) needs no matching and stands in for a dummy at one end.
DTMOST = [
    {"well": "VSS", "items": dummy_row(7, 2)},
    {"well": "VSS", "items": dtmost_row("X C C T C C TR", 20)},
    {"well": "VSS", "items": dtmost_row("X C C A C C X", 20)},
    {"well": "VSS", "items": dummy_row(7, 2)},
]

# R_P and R_C interleaved, dummy units (D) at both ends.
R_PC = {"items": resistor_array({"P": resistor("rppd", 2, 80), "C": resistor("rppd", 2, 80), "D": resistor("rppd", 2, 80)},
                                "D CCCPCCCCPCCCCPCCCPCCCCPCCCCPCCC D",
                                {"P": ["XA", "R1", "R2", "R3", "R4", "R5", "XC"],
                                 "C": ["XT", *(f"RC{n}" for n in range(1, 25)), "VSS"]})}

# NMOS voltage mirror and the cascode pair (XMN2C with its replica XMN3C), each ABBA.
# A substrate tie on both sides of each mirror device, symmetric about the pair's centre: the
# middle device is 21 um long, and ties at the row's ends alone would leave its centre 23 um
# from one, past the kit's 20 um from any part of N+ Activ to a substrate tie (LU.b).
NMOS_MIRROR = {"items": [tap("ptap1", 10, "VSS"),
                         mos("nmos", 10, 10, "A GA", "GA"), tap("ptap1", 10, "VSS"),
                         mos("nmos", 10, 10, "B N2 B", "GA GA"), tap("ptap1", 10, "VSS"),
                         mos("nmos", 10, 10, "GA A", "GA"),
                         tap("ptap1", 10, "VSS"),
                         mos("nmos", 20, 2, "G3 VCN", "VCN"), mos("nmos", 20, 2, "N2 GD N2 GD N2", "VCN VCN VCN VCN"),
                         mos("nmos", 20, 2, "VCN G3", "VCN"),
                         tap("ptap1", 20, "VSS")]}

# Cascode replica, bias and start-up sinks.
NMOS_BIAS = {"items": [tap("ptap1", 10, "VSS"),
                       mos("nmos", 9, 10, "TR G3", "G3"),
                       tap("ptap1", 10, "VSS"),
                       mos("nmos", 3.2, 8, "NB VSS", "NB"), mos("nmos", 6.4, 8, "PC VSS", "NB"),
                       mos("nmos", 4, 2, "SENSE VSS", "NB"), mos("nmos", 0.3, 1, "PC VSS", "SENSE"),
                       tap("ptap1", 10, "VSS"), gap(2),
                       mos("nmosHV", 4, 1, "GD VSS", "SENSE"),
                       gap(2), tap("ptap1", 10, "VSS")]}

# PMOS mirror and its cascodes, each pair ABBA.
PMOS_MIRROR = {"well": "VDD",
               "items": [tap("ntap1", 16, "VDD"),
                         mos("pmos", 16, 2, "GA P1", "PC"), mos("pmos", 16, 2, "P2 GD P2", "PC PC"),
                         mos("pmos", 16, 2, "P1 GA", "PC"),
                         tap("ntap1", 16, "VDD"),
                         mos("pmos", 16, 8, "P1 VDD P2 VDD P1", "GM GD GD GM"),
                         tap("ntap1", 16, "VDD")]}

# I_B/2 copies for NB and the cascode replica, the PC diode and the start-up pull-up.
PMOS_BIAS = {"well": "VDD",
             "items": [tap("ntap1", 16, "VDD"),
                       mos("pmos", 16, 8, "PNB VDD", "GM"), mos("pmos", 16, 8, "VDD P3", "GM"),
                       tap("ntap1", 16, "VDD"),
                       mos("pmos", 16, 16, "PC VDD", "PC"),
                       tap("ntap1", 16, "VDD"),
                       mos("pmos", 16, 2, "NB PNB", "PC"), mos("pmos", 16, 2, "P3 VCN", "PC"),
                       mos("pmos", 0.15, 10, "VDD SP1 SENSE", "VSS VSS"),
                       tap("ntap1", 16, "VDD")]}

# R_SIL as 42 equal bars in series with a dummy bar at each end, the rest of the core stacked beside it.
R_SIL = resistor_array({"S": resistor("rsil", 0.5, 130), "D": resistor("rsil", 0.5, 130)}, "D" + "S" * 42 + "D",
                       {"S": ["B", *(f"S{n}" for n in range(1, 42)), "C"]})

RESISTORS_AND_SINKS = {"items": R_PC["items"] + [gap(2)] + NMOS_BIAS["items"]}

ROWS = DTMOST + [{"items": R_SIL, "beside": [RESISTORS_AND_SINKS, NMOS_MIRROR, PMOS_MIRROR, PMOS_BIAS]}]


def every_row():
    """In stacking order, rows beside another before it."""
    for row in ROWS:
        yield from row.get("beside", [])
        yield row


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def device_name(item):
    words = [item["kind"], *(f"{key}{value}" for key, value in item["params"].items())]
    return "core_" + "_".join(words).replace(".", "p")


def build_devices(items):
    """The kit's PCells for every device that the tables use, drawn by KLayout into one library."""
    BUILD.mkdir(parents=True, exist_ok=True)
    spec, out = BUILD / "core_devices.json", BUILD / "core_devices.gds"
    devices = {device_name(item): (item["kind"], item["params"]) for item in items}
    spec.write_text(json.dumps(devices, indent=1))
    out.unlink(missing_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = os.environ | {"KLAYOUT_PATH": str(kit)}
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts" / "core_pcells.py"), "-rd", f"spec={spec}", "-rd", f"out={out}"],
                   check=True, env=environment)
    return {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}


def boxes(cell, layer):
    found = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in cell.polygons
             if (p.layer, p.datatype) == layer}
    return sorted(found)


def pins_of(item, cell):
    """(x, y, side, net, wire width) of every terminal in the cell's own frame, and the gate heads to draw."""
    pins, heads = [], []
    if "columns" in item:
        top = max(b[3] for b in boxes(cell, ACTIV))
        columns = boxes(cell, METAL1)
        fingers = sorted({(b[0], b[2]) for b in boxes(cell, GATPOLY)})
        assert len(columns) == len(item["columns"]) and len(fingers) == len(item["gates"]), (device_name(item), columns)
        pins += [((b[0] + b[2]) / 2, b[3], "top", net, b[2] - b[0]) for b, net in zip(columns, item["columns"])]
        for (x0, x1), net in zip(fingers, item["gates"]):
            heads.append((x0, x1, top))
            pins.append(((x0 + x1) / 2, top + 0.47, "top", net, 0.2))
    elif "ends" in item:
        middle = (cell.bounding_box()[0][1] + cell.bounding_box()[1][1]) / 2
        ends = [((b[0] + b[2]) / 2, b[3] if b[1] > middle else b[1], "top" if b[1] > middle else "bottom")
                for b in boxes(cell, METAL1)]
        assert len(ends) == 2, device_name(item)
        pins += [(*end, net, 0.2) for end, net in zip(ends, item["ends"])]
    else:
        b = boxes(cell, METAL1)[0]
        pins.append(((b[0] + b[2]) / 2, b[3], "top", item["net"], 0.2))
    return pins, heads


def orient(pins, sides):
    """A straight resistor may take either net at either end: keep series neighbours on one side."""
    if len(pins) == 2 and pins[0][2] != pins[1][2] and pins[0][3] != pins[1][3]:
        (x0, y0, s0, a, w0), (x1, y1, s1, b, w1) = pins
        if sides.get(a, s0) != s0 or sides.get(b, s1) != s1:
            pins = [(x0, y0, s0, b, w0), (x1, y1, s1, a, w1)]
    sides.update({pin[3]: pin[2] for pin in pins})
    return pins


def place_row(row, library, x):
    """Left to right from x; pins relative to the row's base.

    Resistor units abut, and one EXTBlock and pSD box over each array closes the notches between them."""
    sides, row["placed"], row["pins"], row["heads"], row["fills"], array = {}, [], [], [], [], []
    for item, after in zip(row["items"], row["items"][1:] + [{}]):
        if "gap" in item:
            x += item["gap"]
            continue
        cell = library[device_name(item)]
        (left, bottom), (right, top) = cell.bounding_box()
        origin = (snap(x - left), snap(-bottom))
        row["placed"].append((cell, origin))
        if "ends" in item:
            array += [(layer, b[0] + origin[0], b[1] + origin[1], b[2] + origin[0], b[3] + origin[1])
                      for layer in (EXTBLOCK, PSD) for b in boxes(cell, layer)]
        if array and "ends" not in after:
            for layer in {fill[0] for fill in array}:
                found = [fill[1:] for fill in array if fill[0] == layer]
                row["fills"].append((layer, *(min(f[n] for f in found) for n in (0, 1)), *(max(f[n] for f in found) for n in (2, 3))))
            array = []
        pins, heads = pins_of(item, cell)
        pins = orient(pins, sides) if "ends" in item else pins
        row["pins"] += [(px + origin[0], py + origin[1], side, net, width) for px, py, side, net, width in pins]
        row["heads"] += [(x0 + origin[0], x1 + origin[0], y + origin[1]) for x0, x1, y in heads]
        x += right - left + (0 if "ends" in item and "ends" in after else ITEM_GAP)
    row["right"] = x
    row["height"] = max(max(pin[1] for pin in row["pins"]), max(cell.bounding_box()[1][1] + o[1] for cell, o in row["placed"]))


def place(library):
    for row in ROWS:
        for beside in row.get("beside", []):
            place_row(beside, library, 0.0)
        place_row(row, library, max((beside["right"] for beside in row.get("beside", [])), default=0.0) + ITEM_GAP)


def assign_lanes(nets, trunks):
    """Left-edge packing: pieces of different nets share a lane where they do not overlap."""
    spans = sorted((trunks.get(net, min(xs)), max(xs), net) for net, xs in nets.items())
    ends, lane_of = [], {}
    for low, high, net in spans:
        lane = next((n for n, end in enumerate(ends) if end + PITCH < low), len(ends))
        ends[lane:lane + 1] = [high]
        lane_of[net] = lane
    return lane_of, len(ends)


def stack(row, y):
    """Set the base of row (and of the rows beside it) above y; return the next free y."""
    below = row["lanes"]["bottom"][1]
    y += CLEAR + PITCH * below if below else 0
    row["base"] = y
    beside = y
    for other in row.get("beside", []):
        beside = stack(other, beside)
    row["height"] = max(row["height"], beside - ROW_GAP - y)
    return y + row["height"] + CLEAR + PITCH * max(row["lanes"]["top"][1] - 1, 0) + ROW_GAP


def lane_y(row, side, lane):
    if side == "top":
        return row["base"] + row["height"] + CLEAR + PITCH * lane
    return row["base"] - CLEAR - PITCH * lane


def route(top):
    # A net with one pin (a diffusion shared inside a stack) needs no wire; its short stub keeps Metal1 above the least area.
    rows = list(every_row())
    count = Counter(pin[3] for row in rows for pin in row["pins"])
    for row in rows:
        row["stubs"] = [pin for pin in row["pins"] if count[pin[3]] == 1 and pin[3] not in PORTS]
        row["pins"] = [pin for pin in row["pins"] if pin not in row["stubs"]]
        row["channels"] = {"top": defaultdict(list), "bottom": defaultdict(list)}
        for x, _, side, net, _ in row["pins"]:
            row["channels"][side][net].append(x)
    found = Counter(net for row in rows for nets in row["channels"].values() for net in nets)
    order = PORTS + sorted(net for net in found if found[net] > 1 and net not in PORTS)
    trunks = {net: -2.0 - TRUNK_PITCH * n for n, net in enumerate(order)}
    for row in rows:
        row["lanes"] = {side: assign_lanes(nets, trunks) for side, nets in row["channels"].items()}
    y = 0.0
    for row in ROWS:
        y = stack(row, y)

    # DEVICES, GATE HEADS, PINS AND LANES
    reach = defaultdict(list)
    for row in rows:
        base = row["base"]
        for cell, (ox, oy) in row["placed"]:
            top.add(gdstk.Reference(cell, (ox, snap(oy + base))))
        for layer, x0, y0, x1, y1 in row["fills"]:
            box(top, layer, x0, base + y0, x1, base + y1)
        for x0, x1, y in row["heads"]:
            middle = (x0 + x1) / 2
            box(top, GATPOLY, x0, base + y + 0.1, x1, base + y + 0.49)
            box(top, CONT, middle - 0.08, base + y + 0.26, middle + 0.08, base + y + 0.42)
            box(top, METAL1, middle - 0.13, base + y + 0.21, middle + 0.13, base + y + 0.47)
        for x, y, side, net, width in row["stubs"]:
            low, high = (y - 0.1, y + 0.6) if side == "top" else (y - 0.6, y + 0.1)
            box(top, METAL1, x - width / 2, base + low, x + width / 2, base + high)
        for x, y, side, net, width in row["pins"]:
            to = lane_y(row, side, row["lanes"][side][0][net])
            start = base + y
            low, high = (start - 0.1, to) if side == "top" else (to, start + 0.1)
            box(top, METAL1, x - width / 2, low, x + width / 2, high)
            box(top, METAL1, x - 0.145, to - 0.145, x + 0.145, to + 0.145)
            box(top, VIA1, x - 0.095, to - 0.095, x + 0.095, to + 0.095)
        for side, (lane_of, _) in row["lanes"].items():
            for net, lane in lane_of.items():
                xs, to = row["channels"][side][net], lane_y(row, side, lane)
                low = trunks.get(net, min(xs))
                box(top, METAL2, low - 0.2, to - 0.15, max(xs) + 0.2, to + 0.15)
                if net in trunks:
                    box(top, VIA2, low - 0.095, to - 0.095, low + 0.095, to + 0.095)
                    reach[net].append(to)

    # SPINE AND PORT LABELS
    for net, x in trunks.items():
        low, high = min(reach[net]), max(reach[net])
        box(top, METAL3, x - 0.2, low - 0.25, x + 0.2, high + 0.25)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)), layer=METAL3[0], texttype=LABEL))


def wells(top):
    """One n-well over each run of stacked rows that share a well net."""
    runs, previous = [], {}
    for row in every_row():
        if row.get("well") and previous.get("well") == row["well"]:
            runs[-1].append(row)
        elif row.get("well"):
            runs.append([row])
        previous = row
    for rows in runs:
        x0 = min(o[0] + c.bounding_box()[0][0] for r in rows for c, o in r["placed"])
        x1 = max(o[0] + c.bounding_box()[1][0] for r in rows for c, o in r["placed"])
        y0 = min(r["base"] + o[1] + c.bounding_box()[0][1] for r in rows for c, o in r["placed"])
        y1 = max(r["base"] + r["height"] for r in rows)
        box(top, NWELL, x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)


def picture(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(str(gds)).top_level()[0].flatten()
    styles = [(NWELL, "#d8d0a0"), (ACTIV, "#40a040"), ((128, 0), "#e08030"), (GATPOLY, "#c03030"),
              (METAL1, "#3050c0"), (METAL2, "#a040c0"), (METAL3, "#20a0a0")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(5, 5 * (y1 - y0) / (x1 - x0)), dpi=140)
    for (layer, datatype), colour in styles:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{TOP}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(BUILD / f"{TOP}.gds"))
    parser.add_argument("--png", help="draw a picture of the GDS instead")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.gds), Path(args.png))
        return

    items = [item for row in every_row() for item in row["items"] if "gap" not in item]
    library = build_devices(items)
    place(library)
    top = gdstk.Cell(TOP)
    route(top)
    wells(top)
    out = gdstk.Library(name=TOP)
    out.add(top, *top.dependencies(True))
    out.write_gds(args.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.gds}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
