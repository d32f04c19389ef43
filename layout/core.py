#!/usr/bin/env python3
"""Draws the core (preamp and idac) through Magic into build/layout/core.gds. Devices, sizes and nets
are read from the cell files; placement, dummies and wiring are this script's own."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = ["circuits/core.spice", "circuits/preamp.spice", "circuits/idac.spice"]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

GRID = 0.005
GAP = 0.9              # diffusion to diffusion in a row; the gate contact of the right device sits in it
SOURCE_DRAIN = 0.35    # diffusion beyond the gate
RES_PITCH = 1.17       # res_high_po segments, 0.69 wide
RES_HEAD = 2.16        # xpc contact head at each end of a segment
RES_TRIM = 0.08        # body drawn this much shorter than l at each end, as the kit generator does
GATE_STUB = 0.345      # gate stub centre left of the diffusion
TRACK = 0.6
STRAP = 0.8
RING = 0.5
MARGIN = 1.0

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", "nfet"),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "nfetlvt"),
    "sky130_fd_pr__pfet_01v8": ("p", "pfet"),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "pfetlvt"),
}
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# the analog nets take the right-hand straps, each between quiet neighbours
ANALOG_STRAPS = ["ibias", "iref", "vref", "inp", "vss", "fb", "preamp.amp.tail", "preamp.amp.mirror", "vdd",
                 "preamp.amp.stage1", "preamp.amp.zero", "out", "preamp.feedback.tap"]


# schematic

def read_cells():
    cells = {}
    for name in CELLS:
        text = (ROOT / name).read_text().replace("\n+", " ")
        for block in re.findall(r"^\.subckt\s+(.*?)^\.ends", text, re.S | re.M | re.I):
            lines = block.splitlines()
            head = lines[0].split()
            body = []
            for line in lines[1:]:
                line = line.split(";")[0].strip()
                if line and line[0] in "xX":
                    body.append(line.split())
            cells[head[0]] = (head[1:], body)
    return cells


def flatten(cells, cell, nets, prefix, devices):
    ports, body = cells[cell]
    local = dict(zip(ports, nets))
    for words in body:
        name = words[0]
        params = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        pins = [local.get(pin, prefix + pin) for pin in pins]
        if model in cells:
            flatten(cells, model, pins, prefix + name[1:] + ".", devices)
        else:
            if name in devices:
                sys.exit(f"core.py: instance {name} appears twice")
            devices[name] = {"model": model, "pins": pins,
                             "w": float(params.get("w", 0)), "l": float(params.get("l", 0))}


def schematic():
    cells = read_cells()
    ports = cells["core"][0]
    devices = {}
    flatten(cells, "core", ports, "", devices)
    return ports, devices


# placement

def mos_slot(devices, name):
    device = devices[name]
    drain, gate, source, _ = device["pins"]
    return {"name": name, "model": device["model"], "w": device["w"], "l": device["l"],
            "up": {"d": drain, "g": gate}, "down": {"s": source}}


def dummy(devices, like):
    slot = mos_slot(devices, like)
    rail = "vss" if MOS[slot["model"]][0] == "n" else "vdd"
    slot.update(name=None, up={"d": rail, "g": rail}, down={"s": rail})
    return slot


def pattern(devices, text, groups):
    """one slot a letter; a letter takes the next instance of its group, 'd' is a dummy"""
    left = {letter: list(names) for letter, names in groups.items()}
    like = next(iter(groups.values()))[0]
    return [dummy(devices, like) if letter == "d" else mos_slot(devices, left[letter].pop(0))
            for letter in text]


def spread(groups, columns):
    """orders items so that each group is spread evenly over the columns"""
    ranked = []
    for order, items in enumerate(groups):
        for k, item in enumerate(items):
            ranked.append(((k + 0.5) * columns / len(items), order, item))
    return [item for _, _, item in sorted(ranked, key=lambda entry: entry[:2])]


def centroid_rows(devices, banks, pairs, like):
    """two rows in which every pair sits point-symmetric about the centre of the array"""
    groups = [list(zip(names[0::2], names[1::2])) for names in banks] + [[pair] for pair in pairs]
    order = spread(groups, sum(len(group) for group in groups))
    slot = lambda name: dummy(devices, like) if name is None else mos_slot(devices, name)
    lower = [slot(first) for first, _ in order]
    upper = [slot(second) for _, second in reversed(order)]
    return [[dummy(devices, like)] + row + [dummy(devices, like)] for row in (lower, upper)]


def mirrored_row(devices, centre, halves, like):
    half = [list(names[:len(names) // 2]) for names in halves]
    other = [list(names[len(names) // 2:]) for names in halves]
    left = spread(half, sum(len(names) for names in half))
    right = list(reversed(spread(other, sum(len(names) for names in other))))
    names = left + [centre] + right
    return [dummy(devices, like)] + [mos_slot(devices, name) for name in names] + [dummy(devices, like)]


def resistor_slot(devices, name, top, bottom, like=None):
    device = devices[name or like]
    return {"name": name, "model": RES, "w": device["w"], "l": device["l"], "up": {"a": top}, "down": {"b": bottom}}


def resistor_row(devices):
    """Rg in the middle, the lower part of Rf spread symmetrically among the upper part"""
    upper = sorted((name for name in devices if name.startswith("xupper")), key=lambda n: int(n[6:]))
    lower = sorted((name for name in devices if name.startswith("xlower")), key=lambda n: int(n[6:]))
    half = (len(upper) + len(lower)) // 2
    lower_half = len(lower) // 2
    kinds = ["lower" if math.floor((k + 1) * lower_half / half) > math.floor(k * lower_half / half) else "upper"
             for k in range(half)]
    kinds = kinds + ["ground"] + list(reversed(kinds))

    # out enters at the right, the upper chain runs leftwards and the lower chain back to the right
    names = [None] * len(kinds)
    for place, name in zip([k for k, kind in enumerate(kinds) if kind == "upper"][::-1], upper):
        names[place] = name
    for place, name in zip([k for k, kind in enumerate(kinds) if kind == "lower"], lower):
        names[place] = name
    names[kinds.index("ground")] = "xground"

    # every other segment of the chain is turned over, so that neighbours in the chain meet on one side
    chain = upper + lower + ["xground"]
    slots = []
    for name in names:
        first, second = devices[name]["pins"][:2]
        if chain.index(name) % 2:
            first, second = second, first
        slots.append(resistor_slot(devices, name, first, second))
    end = resistor_slot(devices, None, "vss", "vss", like="xground")
    zero, out = devices["xnull"]["pins"][:2]
    return [end, end] + slots + [end, end, resistor_slot(devices, "xnull", out, zero), end]


def floorplan(devices):
    named = lambda prefix: sorted((name for name in devices if re.fullmatch(prefix + r"\d+", name)),
                                  key=lambda n: int(re.findall(r"\d+$", n)[0]))
    bank = lambda kind, bit: named(f"xunit_{kind}{bit}_")
    misc = lambda names: [mos_slot(devices, name) for name in names]
    switches_n = ["xinv_sleep_n", "xinv_sign_n", "xinv_half_n"] + [f"xinv_mag{b}_n" for b in range(5)] \
        + [f"xbit_n{b}" for b in range(5)] + ["xsign_n", "xhalf_swn1", "xhalf_swn2", "xpark_n"]
    switches_p = ["xinv_sleep_p", "xinv_sign_p", "xinv_half_p"] + [f"xinv_mag{b}_p" for b in range(5)] \
        + [f"xbit_p{b}" for b in range(5)] + ["xsign_p", "xhalf_swp1", "xhalf_swp2", "xpark_p"]

    feedback = {"name": "feedback", "well": "p", "rows": [resistor_row(devices)]}

    amp_n = {"name": "amplifier_n", "well": "p", "rows": [
        misc(["xsleep_n", "xpark_bias", "xswitch_n"]),
        mirrored_row(devices, "xbias", [named("xsink"), named("xtail")], "xtail1"),
        pattern(devices, "dBAABd", {"A": named("xinp"), "B": named("xinn")}),
        pattern(devices, "dABBAd", {"A": named("xinp")[2:], "B": named("xinn")[2:]}),
    ]}

    dac_n = {"name": "dac_n", "well": "p", "rows": [misc(switches_n)] + centroid_rows(
        devices, [bank("n", 4), bank("n", 3), bank("n", 2), bank("n", 1), named("xref_n"), named("xref_sink")],
        [("xhalf_n1", "xhalf_n2"), (bank("n", 0)[0], None)], "xunit_n4_1")}

    pmos = {"name": "pmos", "well": "n", "rows": centroid_rows(
        devices, [bank("p", 4), bank("p", 3), bank("p", 2), bank("p", 1), named("xref_p")],
        [("xhalf_p1", "xhalf_p2"), (bank("p", 0)[0], None)], "xunit_p4_1") + [
        misc(switches_p),
        misc(["xsleep_p", "xpark_mirror", "xpark_stage1", "xswitch_p"]),
        pattern(devices, "dABBAd", {"A": named("xload")[:2], "B": named("xload")[2:]}),
        pattern(devices, "dCCCCd", {"C": named("xdrive")}),
    ]}
    return [feedback, amp_n, dac_n, pmos]


# drawing

class Canvas:
    def __init__(self):
        self.lines = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        units = [round(value / GRID) for value in (x0, y0, x1, y1)]
        self.lines.append("box values {} {} {} {}".format(*units))
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, x0, y0, x1, y1, port):
        units = [round(value / GRID) for value in (x0, y0, x1, y1)]
        self.lines.append("box values {} {} {} {}".format(*units))
        self.lines.append(f"label {text} c {layer}")
        if port:
            self.lines.append("port make")


def draw_mos(canvas, slot, x0, gate_bottom):
    polarity, gate_type = MOS[slot["model"]]
    w, l = slot["w"], slot["l"]
    diffusion, contact = ("ndiff", "ndc") if polarity == "n" else ("pdiff", "pdc")
    y_gate = gate_bottom + l / 2
    canvas.box(diffusion, x0, gate_bottom - SOURCE_DRAIN, x0 + w, gate_bottom + l + SOURCE_DRAIN)
    canvas.box("poly", x0 - 0.13, gate_bottom, x0 + w + 0.13, gate_bottom + l)
    canvas.box(gate_type, x0, gate_bottom, x0 + w, gate_bottom + l)

    # source and drain contacts
    ends = {"s": gate_bottom - 0.165, "d": gate_bottom + l + 0.165}
    for y in ends.values():
        canvas.box("li", x0 - 0.02, y - 0.085, x0 + w + 0.02, y + 0.085)
        canvas.box(contact, x0 + 0.06, y - 0.085, x0 + w - 0.06, y + 0.085)
        canvas.box("m1", x0, y - 0.115, x0 + w, y + 0.115)
        canvas.box("mcon", x0 + 0.06, y - 0.085, x0 + w - 0.06, y + 0.085)

    # gate contact to the left of the diffusion
    canvas.box("poly", x0 - 0.51, y_gate - 0.165, x0 - 0.13, y_gate + 0.165)
    canvas.box("poly", x0 - 0.51, max(y_gate - 0.165, gate_bottom), x0, min(y_gate + 0.165, gate_bottom + l))
    canvas.box("li", x0 - 0.43, y_gate - 0.165, x0 - 0.26, y_gate + 0.165)
    canvas.box("pc", x0 - 0.43, y_gate - 0.085, x0 - 0.26, y_gate + 0.085)
    canvas.box("m1", x0 - 0.49, y_gate - 0.115, x0 - 0.2, y_gate + 0.115)
    canvas.box("mcon", x0 - 0.43, y_gate - 0.085, x0 - 0.26, y_gate + 0.085)
    return {"d": (x0 + w / 2, ends["d"]), "s": (x0 + w / 2, ends["s"]), "g": (x0 - GATE_STUB, y_gate)}


def draw_resistor(canvas, slot, x0, bottom):
    w = slot["w"]
    body = slot["l"] - 2 * RES_TRIM
    top = bottom + body
    canvas.box("xhrpoly", x0, bottom, x0 + w, top)
    terminals = {}
    for key, (start, end) in {"b": (bottom, bottom - RES_HEAD), "a": (top, top + RES_HEAD)}.items():
        sign = 1 if end > start else -1
        canvas.box("xpc", x0, start, x0 + w, end)
        canvas.box("m1", x0 + 0.05, start + sign * 0.025, x0 + w - 0.05, end - sign * 0.03)
        canvas.box("mcon", x0 + 0.08, start + sign * 0.085, x0 + w - 0.08, end - sign * 0.09)
        terminals[key] = (x0 + w / 2, (start + end) / 2)
    return terminals


def row_height(row):
    if row[0]["model"] == RES:
        return max(slot["l"] - 2 * RES_TRIM for slot in row) + 2 * RES_HEAD, RES_HEAD
    return max(slot["l"] for slot in row) + 2 * SOURCE_DRAIN, SOURCE_DRAIN


def row_width(row):
    if row[0]["model"] == RES:
        return len(row) * RES_PITCH
    return sum(slot["w"] + GAP for slot in row)


def pack(spans, leaving, rank):
    """local nets share tracks next to the row, left edge first; each leaving net then takes its own
    track, in the order of the straps"""
    tracks = []
    for left, right, net in sorted(span for span in spans if span[2] not in leaving):
        for track in tracks:
            if track[-1][1] + 0.5 < left:
                track.append((left, right, net))
                break
        else:
            tracks.append([(left, right, net)])
    for span in sorted((span for span in spans if span[2] in leaving), key=lambda span: rank[span[2]]):
        tracks.append([span])
    return tracks


def draw_row(canvas, row, y, strap_x, leaving, reach):
    """one row of devices with its tracks below and above; returns the top of the upper tracks and the
    height of every track by net"""
    height, foot = row_height(row)
    placed = []
    x = RING + MARGIN + 0.6
    for slot in row:
        placed.append((slot, x))
        x += RES_PITCH if slot["model"] == RES else slot["w"] + GAP

    # tracks, from the stub positions of each side
    tracks = {}
    for side in ("down", "up"):
        spans = {}
        for slot, x0 in placed:
            for key, net in slot[side].items():
                xs = x0 + slot["w"] / 2 if key in "dsab" else x0 - GATE_STUB
                left, right = spans.get(net, (xs, xs))
                spans[net] = (min(left, xs), max(right, xs))
        tracks[side] = pack([(left - 0.3, strap_x[net] + 0.35 if net in leaving else right + 0.3, net)
                             for net, (left, right) in spans.items()], leaving, strap_x)
    gate_bottom = y + len(tracks["down"]) * TRACK + 0.5 + foot
    first = {"down": gate_bottom - foot - 0.5, "up": gate_bottom - foot + height + 0.5}
    step = {"down": -TRACK, "up": TRACK}
    track_y = {}
    for side in ("down", "up"):
        for k, track in enumerate(tracks[side]):
            ty = first[side] + k * step[side]
            for left, right, net in track:
                canvas.box("m2", left, ty - 0.15, right, ty + 0.15)
                track_y[(side, net)] = ty
                if net in leaving:
                    reach[net].append(ty)

    # devices and their stubs
    for slot, x0 in placed:
        if slot["model"] == RES:
            terminals = draw_resistor(canvas, slot, x0, gate_bottom)
        else:
            terminals = draw_mos(canvas, slot, x0, gate_bottom)
        for side in ("down", "up"):
            for key, net in slot[side].items():
                tx, ty = terminals[key]
                target = track_y[(side, net)]
                canvas.box("m1", tx - 0.13, ty, tx + 0.13, target + 0.18 * step[side] / TRACK)
                canvas.box("via1", tx - 0.13, target - 0.13, tx + 0.13, target + 0.13)
    return first["up"] + len(tracks["up"]) * TRACK, track_y


def draw(ports, devices, arrays):
    canvas = Canvas()
    uses = {}
    for array in arrays:
        for index, row in enumerate(array["rows"]):
            for slot in row:
                for side in ("up", "down"):
                    for net in slot[side].values():
                        uses.setdefault(net, set()).add((array["name"], index, side))
    mim = next(device for device in devices.values() if device["model"] == MIM)
    leaving = {net for net, places in uses.items() if len(places) > 1 or net in ports or net in mim["pins"]}

    # straps in columns to the right of the arrays
    width = max(row_width(row) for array in arrays for row in array["rows"]) + 2 * (MARGIN + RING)
    analog = [net for net in ANALOG_STRAPS if net in leaving]
    order = [net for net in ports if net not in analog] + \
        sorted(net for net in leaving if net not in ports and net not in analog) + analog
    strap_x = {net: width + 2.2 + k * STRAP for k, net in enumerate(order)}
    reach = {net: [] for net in order}

    # arrays from the bottom up, each in its own ring, with a tap stripe between rows
    y = 0.0
    extent = {}
    for array in arrays:
        bottom = y
        y += RING + MARGIN
        rail = "vss" if array["well"] == "p" else "vdd"
        rail_y = []
        for index, row in enumerate(array["rows"]):
            if index:
                draw_stripe(canvas, array["well"], width, y)
            y, track_y = draw_row(canvas, row, y, strap_x, leaving, reach)
            rail_y += [ty for (_, net), ty in track_y.items() if net == rail]
        y += MARGIN + RING
        extent[array["name"]] = (bottom, y)
        draw_ring(canvas, array["well"], 0.0, bottom, width, y)
        ring_x = width - RING / 2
        canvas.box("via1", ring_x - 0.13, rail_y[0] - 0.13, ring_x + 0.13, rail_y[0] + 0.13)
        y += 2.5
    top = y - 2.5

    # miller capacitor beside the narrow dac arrays, over their tracks, with its plates taken to the straps
    mim_x = width - mim["w"] - 6.0
    mim_y = extent["dac_n"][0] + 2.0
    plates = list(zip(mim["pins"], draw_mim(canvas, mim_x, mim_y, mim["w"], mim["l"])))
    for net, (wire_y, wire_left) in plates:
        canvas.box("m4", wire_left, wire_y - 0.5, strap_x[net] + 0.3, wire_y + 0.5)

    # straps, ports at the top edge
    for net in order:
        sx = strap_x[net]
        ends = reach[net] + [wire_y for plate, (wire_y, _) in plates if plate == net]
        low, high = min(ends), top if net in ports else max(ends)
        canvas.box("m3", sx - 0.2, low - 0.25, sx + 0.2, high + 0.25)
        for ty in reach[net]:
            canvas.box("via2", sx - 0.14, ty - 0.14, sx + 0.14, ty + 0.14)
        if net in ports:
            canvas.label(net, "m3", sx - 0.2, top - 0.55, sx + 0.2, top + 0.25, True)
    for net, (wire_y, _) in plates:
        canvas.box("via3", strap_x[net] - 0.16, wire_y - 0.16, strap_x[net] + 0.16, wire_y + 0.16)

    # fb is probed by the benches, so it is named in the top cell too
    low = min(reach["fb"])
    canvas.label("fb", "m3", strap_x["fb"] - 0.2, low - 0.25, strap_x["fb"] + 0.2, low + 0.25, False)
    return canvas


def draw_ring(canvas, well, x0, y0, x1, y1):
    tap, contact = ("psd", "psc") if well == "p" else ("nsd", "nsc")
    if well == "n":
        canvas.box("nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    half = RING / 2
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for left, bottom, right, top in sides:
        canvas.box(tap, left, bottom, right, top)
    for left, bottom, right, top in [(x0 + half, y0 + half, x1 - half, y0 + half), (x0 + half, y1 - half, x1 - half, y1 - half),
                                     (x0 + half, y0 + half, x0 + half, y1 - half), (x1 - half, y0 + half, x1 - half, y1 - half)]:
        canvas.box("li", left - 0.165, bottom - 0.165, right + 0.165, top + 0.165)
        canvas.box(contact, left - 0.085, bottom - 0.085, right + 0.085, top + 0.085)
        canvas.box("mcon", left - 0.085, bottom - 0.085, right + 0.085, top + 0.085)
        canvas.box("m1", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def draw_stripe(canvas, well, width, y):
    """tap across the array between two rows, joined to the ring by diffusion and li"""
    tap, contact = ("psd", "psc") if well == "p" else ("nsd", "nsc")
    canvas.box(tap, RING / 2, y - 0.25, width - RING / 2, y + 0.25)
    canvas.box("li", RING / 2, y - 0.165, width - RING / 2, y + 0.165)
    canvas.box(contact, RING / 2, y - 0.085, width - RING / 2, y + 0.085)


def draw_mim(canvas, x0, y0, w, l):
    """top plate on m4 over the whole capacitor, bottom plate reached by a via3 column to its right"""
    canvas.box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 1.66, y0 + l + 0.2)
    canvas.box("mimcap", x0, y0, x0 + w, y0 + l)
    canvas.box("mimcc", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    canvas.box("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    column = x0 + w + 1.24
    canvas.box("via3", column, y0 + 0.2, column + 0.32, y0 + l / 2)
    canvas.box("m4", column - 0.08, y0 + 0.12, column + 0.4, y0 + l / 2 + 0.08)
    return [(y0 + l - 1.0, x0 + w - 1.0), (y0 + 1.0, column)]


def main():
    ports, devices = schematic()
    arrays = floorplan(devices)
    placed = [slot["name"] for array in arrays for row in array["rows"] for slot in row if slot["name"]]
    missing = set(devices) - set(placed) - {name for name, device in devices.items() if device["model"] == MIM}
    twice = {name for name in placed if placed.count(name) > 1}
    if missing or twice:
        sys.exit(f"core.py: not placed {sorted(missing)}, placed twice {sorted(twice)}")

    canvas = draw(ports, devices, arrays)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "core.gds").unlink(missing_ok=True)
    script = BUILD / "core.tcl"
    script.write_text("\n".join(
        ["units internal", "snap internal", "cellname create core", "load core"] + canvas.lines +
        ["select top cell", "drc style drc(full)", "drc check", "drc catchup",
         'puts "magic drc errors: [drc list count total]"',
         f"gds write {BUILD / 'core.gds'}", "save " + str(BUILD / "core.mag"), "quit -noprompt"]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=BUILD, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (BUILD / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (BUILD / "core.gds").exists():
        sys.exit(f"core.py: magic failed, see {BUILD / 'magic.log'}")
    for line in result.stdout.splitlines():
        if "drc errors" in line:
            print(line)


if __name__ == "__main__":
    main()
