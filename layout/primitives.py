"""Drawing primitives that the block scripts share: the schematic reader, device rows with their m2
tracks and m1 stubs, rows of kit cells, guard rings, tap stripes, straps and the MIM capacitor. Each
block script places its own devices and matching with these and hands the canvas to build()."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KIT_LEF = PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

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
KIT_HEIGHT = 2.72      # unithd row
KIT_EXIT = 0.56        # via1 centre beyond a kit cell's edge, clear of its m1 rail
KIT_FOOT = 0.8         # room below and above a kit row for those vias

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", "nfet"),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "nfetlvt"),
    "sky130_fd_pr__pfet_01v8": ("p", "pfet"),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "pfetlvt"),
}
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT = "sky130_fd_sc_hd__"
TAP = KIT + "tapvpwrvgnd_1"


# schematic

def read_cells(files):
    cells = {}
    for name in files:
        text = (ROOT / name).read_text().replace("\n+", " ")
        for block in re.findall(r"^\.subckt\s+(.*?)^\.ends", text, re.S | re.M | re.I):
            lines = block.splitlines()
            head = [word for word in lines[0].split() if "=" not in word]
            defaults = {key: float(text) for key, text in
                        (word.split("=", 1) for word in lines[0].split() if "=" in word)}
            body = []
            for line in lines[1:]:
                line = line.split(";")[0].split(" $ ")[0].strip()
                if line and line[0] in "xX":
                    body.append(line.split())
            cells[head[0]] = (head[1:], body, defaults)
    return cells


def value(text, values):
    return float(eval(text.strip("{}"), {}, dict(values))) if text.startswith("{") else float(text)


def flatten(cells, cell, nets, prefix, devices, paths=False, values=None):
    ports, body, defaults = cells[cell]
    local = dict(zip(ports, nets))
    values = dict(defaults, **(values or {}))
    for words in body:
        name = words[0]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        pins = [local.get(pin, prefix + pin) for pin in pins]
        if model in cells:
            given = {key: value(text, values) for key, text in params.items()}
            flatten(cells, model, pins, prefix + name[1:] + ".", devices, paths, given)
        else:
            key = prefix + name if paths else name
            if key in devices:
                sys.exit(f"layout: instance {key} appears twice")
            devices[key] = {"model": model, "pins": pins,
                            "w": value(params.get("w", "0"), values), "l": value(params.get("l", "0"), values)}


def schematic(cell, files, paths=False):
    """ports of the cell and its devices, flattened; with paths, names below the top carry their path
    (xmc.xtail), which cells that repeat a subcircuit need"""
    cells = read_cells(files)
    ports = cells[cell][0]
    devices = {}
    flatten(cells, cell, ports, "", devices, paths)
    return ports, devices


def check_placed(devices, arrays, elsewhere=()):
    placed = [slot["name"] for array in arrays for row in array["rows"] for slot in row if slot["name"]]
    placed += list(elsewhere)
    missing = set(devices) - set(placed)
    twice = {name for name in placed if placed.count(name) > 1}
    if missing or twice:
        sys.exit(f"layout: not placed {sorted(missing)}, placed twice {sorted(twice)}")


# slots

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


def resistor_slot(devices, name, top, bottom, like=None):
    device = devices[name or like]
    return {"name": name, "model": RES, "w": device["w"], "l": device["l"], "up": {"a": top}, "down": {"b": bottom}}


def kit_pins():
    """pin rectangles on li1 of every kit cell, from the kit's LEF"""
    pins, cell, pin, layer = {}, None, None, None
    for line in KIT_LEF.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            cell = pins.setdefault(words[1], {})
        elif words[0] == "PIN" and cell is not None:
            pin = cell.setdefault(words[1], [])
        elif words[0] == "END" and len(words) > 1 and pin is not None and cell is not None:
            pin = None if words[1] in cell else pin
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None and layer == "li1":
            pin.append(tuple(float(value) for value in words[1:5]))
        elif words[0] == "OBS":
            pin = None
    return pins


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt " + KIT):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


KIT_PINS = {}
KIT_PORTS = {}


def kit_width(model):
    text = KIT_LEF.read_text()
    match = re.search(rf"MACRO {model}\n.*?SIZE ([\d.]+) BY", text, re.S)
    return float(match.group(1))


def kit_slot(devices, name, up=()):
    """a kit cell; its signal pins take the tracks below the row, those named in up the tracks above"""
    if not KIT_PORTS:
        KIT_PORTS.update(kit_ports())
        KIT_PINS.update(kit_pins())
    device = devices[name]
    nets = dict(zip(KIT_PORTS[device["model"]], device["pins"]))
    signal = {pin: net for pin, net in nets.items() if pin not in ("VGND", "VNB", "VPB", "VPWR")}
    for pin, rail in (("VGND", "vss"), ("VNB", "vss"), ("VPB", "vdd"), ("VPWR", "vdd")):
        if nets[pin] != rail:
            sys.exit(f"layout: {name} has {pin} on {nets[pin]}, but a kit row ties it to {rail}")
    return {"name": name, "model": device["model"], "w": kit_width(device["model"]), "l": KIT_HEIGHT,
            "up": {pin: net for pin, net in signal.items() if pin in up},
            "down": {pin: net for pin, net in signal.items() if pin not in up}}


def tap_slot():
    """a kit tap, whose rails are taken to the vdd and vss tracks"""
    return {"name": None, "model": TAP, "w": kit_width(TAP), "l": KIT_HEIGHT,
            "up": {"VPWR": "vdd"}, "down": {"VGND": "vss"}}


def kit_row(devices, names, up=(), every=12.0):
    """kit cells abutted in one row, with a tap at each end and at least every so many um; up names the
    pins of every cell that take the upper tracks, or maps a cell's name to its own"""
    row = [tap_slot()]
    run = 0.0
    for name in names:
        slot = kit_slot(devices, name, up.get(name, ()) if isinstance(up, dict) else up)
        if run + slot["w"] > every:
            row.append(tap_slot())
            run = 0.0
        row.append(slot)
        run += slot["w"]
    return row + [tap_slot()]


def is_kit(slot):
    return slot["model"].startswith(KIT)


# drawing

class Canvas:
    def __init__(self):
        self.lines = []
        self.placed = []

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

    def cell(self, model, name, x0, y0):
        """a kit cell from the kit's own layout, its origin at x0, y0"""
        units = [round(value / GRID) for value in (x0, y0)]
        self.lines.append(f"box position {units[0]} {units[1]}")
        self.lines.append(f"getcell {model}")
        self.lines.append(f"identify {name}")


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


def pin_point(model, pin, taken, side=None):
    """an mcon place on a kit pin, between the rails and clear of the places already taken. With a side,
    the place lies as far as it can towards that side, and above or below every place in the same column
    that leaves towards the other side, so that their m2 hops cannot meet"""
    low, high = 0.53, KIT_HEIGHT - 0.53
    prefer = {None: lambda v: abs(v - 1.36), "up": lambda v: -v, "down": lambda v: v}[side]
    for rect in sorted(KIT_PINS[model][pin], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]), reverse=True):
        x0, y0, x1, y1 = rect
        if x1 - x0 < 0.17 or min(y1, high) - max(y0, low) < 0.17:
            continue
        x = round((x0 + x1) / 2 / GRID) * GRID
        for y in sorted((max(y0, low) + 0.085 + k * 0.05 for k in range(60)), key=prefer):
            if y + 0.085 > min(y1, high):
                continue
            clear = lambda tx, ty, other: abs(x - tx) >= 0.4 or abs(y - ty) >= 0.46 and (
                side is None or other is None or other == side or (y > ty) == (side == "up"))
            if all(clear(*place) for place in taken):
                return x, round(y / GRID) * GRID
    sys.exit(f"layout: no contact place on {model} pin {pin}")


def draw_kit(canvas, slot, x0, bottom):
    """places the cell and takes each signal pin over its rail on an m2 hop to a via1 just outside the row"""
    canvas.cell(slot["model"], slot["name"] or f"tap_{len(canvas.lines)}", x0, bottom)
    terminals = {}
    if slot["model"] == TAP:
        return {"VPWR": (x0 + slot["w"] / 2, bottom + KIT_HEIGHT), "VGND": (x0 + slot["w"] / 2, bottom)}
    taken = []
    exits = []
    for side, pins in (("up", slot["up"]), ("down", slot["down"])):
        for pin in pins:
            px, py = pin_point(slot["model"], pin, taken, side)
            taken.append((px, py, side))
            x, y = x0 + px, bottom + py
            ey = bottom + KIT_HEIGHT + KIT_EXIT if side == "up" else bottom - KIT_EXIT
            if any(abs(x - other) < 0.4 and side == other_side for other, other_side in exits):
                sys.exit(f"layout: {slot['name']} pin {pin} is too close to another pin on the same side")
            exits.append((x, side))
            canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            canvas.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            canvas.box("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
            reach = 0.16 if ey > y else -0.16
            canvas.box("m2", x - 0.13, y - reach, x + 0.13, ey + reach)
            canvas.box("via1", x - 0.13, ey - 0.13, x + 0.13, ey + 0.13)
            canvas.box("m1", x - 0.13, ey - 0.16, x + 0.13, ey + 0.16)
            terminals[pin] = (x, ey)
    return terminals


def row_height(row):
    if row[0]["model"] == RES:
        return max(slot["l"] - 2 * RES_TRIM for slot in row) + 2 * RES_HEAD, RES_HEAD
    if is_kit(row[0]):
        return KIT_HEIGHT + 2 * KIT_FOOT, KIT_FOOT
    return max(slot["l"] for slot in row) + 2 * SOURCE_DRAIN, SOURCE_DRAIN


def pitch(slot):
    if slot["model"] == RES:
        return RES_PITCH
    if is_kit(slot):
        return slot["w"]
    return slot["w"] + GAP + slot.get("pad", 0.0)


def row_width(row):
    return sum(pitch(slot) for slot in row)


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


def stub_x(slot, x0, key):
    if is_kit(slot):
        return None
    return x0 + slot["w"] / 2 if key in "dsab" else x0 - GATE_STUB


def draw_row(canvas, row, y, strap_x, leaving, reach, x=RING + MARGIN + 0.6):
    """one row of devices with its tracks below and above; returns the top of the upper tracks and the
    height of every track by net"""
    height, foot = row_height(row)
    placed = []
    for slot in row:
        placed.append((slot, x))
        x += pitch(slot)

    # tracks, from the stub positions of each side; a kit cell's pin places are found on a scratch canvas
    kit_terms = {index: draw_kit(Canvas(), slot, x0, 0.0) for index, (slot, x0) in enumerate(placed) if is_kit(slot)}
    tracks = {}
    for side in ("down", "up"):
        spans = {}
        for index, (slot, x0) in enumerate(placed):
            for key, net in slot[side].items():
                xs = kit_terms[index][key][0] if is_kit(slot) else stub_x(slot, x0, key)
                left, right = spans.get(net, (xs, xs))
                spans[net] = (min(left, xs), max(right, xs))
        tracks[side] = pack([(min(left - 0.3, strap_x[net] - 0.35), max(right + 0.3, strap_x[net] + 0.35), net)
                             if net in leaving else (left - 0.3, right + 0.3, net)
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
        elif is_kit(slot):
            terminals = draw_kit(canvas, slot, x0, gate_bottom)
        else:
            terminals = draw_mos(canvas, slot, x0, gate_bottom)
        canvas.placed.append((slot, x0, gate_bottom))
        for side in ("down", "up"):
            for key, net in slot[side].items():
                tx, ty = terminals[key]
                target = track_y[(side, net)]
                canvas.box("m1", tx - 0.13, ty, tx + 0.13, target + 0.18 * step[side] / TRACK)
                canvas.box("via1", tx - 0.13, target - 0.13, tx + 0.13, target + 0.13)
    return first["up"] + len(tracks["up"]) * TRACK, track_y


def leaving_nets(arrays, ports, extra=()):
    """nets used in more than one track region, ports, and nets that the script wires itself"""
    uses = {}
    for array in arrays:
        for index, row in enumerate(array["rows"]):
            for slot in row:
                for side in ("up", "down"):
                    for net in slot[side].values():
                        uses.setdefault(net, set()).add((array["name"], index, side))
    return {net for net, places in uses.items() if len(places) > 1 or net in ports or net in extra}


def strap_order(ports, leaving, analog):
    """ports first, then the other leaving nets, then the analog nets in their own order at the right"""
    analog = [net for net in analog if net in leaving]
    return [net for net in ports if net not in analog and net in leaving] + \
        sorted(net for net in leaving if net not in ports and net not in analog) + analog


def draw_arrays(canvas, arrays, width, strap_x, leaving, reach, y=0.0, x0=0.0):
    """arrays from y upwards, each in its own ring with a tap stripe between rows; kit rows carry
    their own taps and get no ring. The arrays start at x0, and their tracks run to straps on either
    side. An array with flush = "right" has its rows drawn against its right edge. Returns the top and
    the extent of every array"""
    extent = {}
    for array in arrays:
        bottom = y
        y += RING + MARGIN
        rail = "vss" if array["well"] in ("p", "kit") else "vdd"
        rail_y = []
        for index, row in enumerate(array["rows"]):
            if index and array["well"] != "kit":
                draw_stripe(canvas, array["well"], width, y, x0)
            if array.get("flush") == "right":
                x = x0 + width - RING - MARGIN + 0.6 - row_width(row)
            else:
                x = x0 + RING + MARGIN + 0.6
            y, track_y = draw_row(canvas, row, y, strap_x, leaving, reach, x)
            rail_y += [ty for (_, net), ty in track_y.items() if net == rail]
        y += MARGIN + RING
        extent[array["name"]] = (bottom, y)
        if array["well"] != "kit":
            draw_ring(canvas, array["well"], x0, bottom, x0 + width, y)
            ring_x = x0 + width - RING / 2 if strap_x[rail] > x0 + width / 2 else x0 + RING / 2
            canvas.box("via1", ring_x - 0.13, rail_y[0] - 0.13, ring_x + 0.13, rail_y[0] + 0.13)
        y += 2.5
    return y - 2.5, extent


def draw_straps(canvas, order, strap_x, reach, ports, top, ends=None):
    """an m3 strap a net, joined to its tracks by via2; ports run to the top edge and are labelled there"""
    ends = ends or {}
    for net in order:
        sx = strap_x[net]
        points = reach[net] + ends.get(net, [])
        low, high = min(points), top if net in ports else max(points)
        canvas.box("m3", sx - 0.2, low - 0.25, sx + 0.2, high + 0.25)
        for ty in reach[net]:
            canvas.box("via2", sx - 0.14, ty - 0.14, sx + 0.14, ty + 0.14)
        if net in ports:
            canvas.label(net, "m3", sx - 0.2, top - 0.55, sx + 0.2, top + 0.25, True)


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


def draw_stripe(canvas, well, width, y, x0=0.0):
    """tap across the array between two rows, joined to the ring by diffusion and li"""
    tap, contact = ("psd", "psc") if well == "p" else ("nsd", "nsc")
    canvas.box(tap, x0 + RING / 2, y - 0.25, x0 + width - RING / 2, y + 0.25)
    canvas.box("li", x0 + RING / 2, y - 0.165, x0 + width - RING / 2, y + 0.165)
    canvas.box(contact, x0 + RING / 2, y - 0.085, x0 + width - RING / 2, y + 0.085)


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


def build(name, canvas, gds_first=False):
    """paints the canvas in Magic, checks it with Magic's full rules, and writes NAME.gds and NAME.mag;
    with gds_first the GDS is written before the check, since a GDS written after it can lack the RPM
    implant over res_high_po bodies, which then extract as res_generic_po"""
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{name}.gds").unlink(missing_ok=True)
    script = BUILD / f"{name}.tcl"
    write = [f"gds write {BUILD / (name + '.gds')}"]
    script.write_text("\n".join(
        ["units internal", "snap internal", f"cellname create {name}", f"load {name}"] + canvas.lines +
        (write if gds_first else []) +
        ["select top cell", "drc style drc(full)", "drc check", "drc catchup",
         'puts "magic drc errors: [drc list count total]"'] +
        ([] if gds_first else write) + ["save " + str(BUILD / (name + ".mag")), "quit -noprompt"]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=BUILD, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = BUILD / f"{name}.magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (BUILD / f"{name}.gds").exists():
        sys.exit(f"{name}: magic failed, see {log}")
    for line in result.stdout.splitlines():
        if "drc errors" in line:
            print(f"{name}: {line}")


def shifted(canvas, dx):
    """a copy of the canvas moved right by dx, for an array drawn beside another"""
    copy = Canvas()
    step = round(dx / GRID)
    for line in canvas.lines:
        words = line.split()
        if words[:2] == ["box", "values"]:
            x0, y0, x1, y1 = (int(word) for word in words[2:])
            line = f"box values {x0 + step} {y0} {x1 + step} {y1}"
        elif words[:2] == ["box", "position"]:
            line = f"box position {int(words[2]) + step} {words[3]}"
        copy.lines.append(line)
    return copy
