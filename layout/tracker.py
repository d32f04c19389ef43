#!/usr/bin/env python3
"""Draws the crest/trough tracker through Magic into build/layout/tracker.gds. Devices, sizes and
nets are read from circuits/tracker.spice; placement, fingers, dummies and wiring are this script's
own."""
import sys

from primitives import (MARGIN, MIM, RES, RING, STRAP, Canvas, build, draw_arrays, draw_straps, dummy,
                        is_kit, kit_row, leaving_nets, mos_slot, resistor_slot, row_width, schematic)

CELLS = ["circuits/tracker.spice"]

# strap and track order: the loop nodes nearest the arrays, then each comparator's first stage
# output, screened from its diode node by the supplies and the bias nets, then the other analog
# nets, and the logic nets last
ANALOG_STRAPS = ["crest_gate", "crest_diode", "trough_gate", "trough_up", "trough_down", "trough_sink", "mc.first",
                 "mt.first", "vss", "ibias", "pbias", "vdd", "mc.diode", "mt.diode", "mc.tail", "mt.tail",
                 "crest_tail", "trough_tail", "crest_top", "crest_ref", "crest_drive", "trough_top", "trough_ref",
                 "trough_drive", "in", "floor", "floor_src", "pfloor", "ceiling", "ceiling_ref", "vref", "crest_hold",
                 "trough_hold"]

# nets that the benches probe are named in the top cell
PROBED = ["crest_hold", "trough_hold", "crest_top", "crest_ref", "trough_top", "trough_ref"]

SHIFTERS = ["xcsf", "xfsf", "xtsf", "xrsf"]
ISLAND_PAD = 2.2       # room beside each shifter for its well tap and the well spacing
TAB = 2.0              # top plate tab beyond a MIM, where its via4 lands
WIRE = 0.8             # half width of an m5 wire
WIRE_GAP = 4.0         # between m5 wires, whose thick sides couple
CAP_GAP = 3.0


# slots

def finger(devices, name, count):
    slot = mos_slot(devices, name)
    slot["w"] = devices[name]["w"] / count
    return slot


def spare(devices, like, w=None):
    slot = dummy(devices, like)
    if w:
        slot["w"] = w
    return slot


def centroid(devices, first, second, count):
    """count fingers of each device, ABBA repeated, with a dummy of the finger's width at each end"""
    w = devices[first]["w"] / count
    slots = []
    for k in range(count):
        pair = (first, second) if k % 2 == 0 else (second, first)
        slots += [finger(devices, name, count) for name in pair]
    return [spare(devices, first, w)] + slots + [spare(devices, first, w)]


def group(devices, names, like=None):
    like = like or names[0]
    return [spare(devices, like)] + [mos_slot(devices, name) for name in names] + [spare(devices, like)]


def resistor_segments(devices, name, count):
    """a resistor cut into count segments in series; every other one is turned over, so that
    neighbours in the chain meet on one side of the row"""
    top, bottom = devices[name]["pins"][:2]
    nets = [top] + [f"{name}.{k}" for k in range(1, count)] + [bottom]
    slots = []
    for k in range(count):
        upper, lower = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        slot = resistor_slot(devices, name, upper, lower)
        slot["l"] = devices[name]["l"] / count
        slots.append(slot)
    return slots


def margin_row(devices):
    """the four margin resistors in two segments each, ABCDDCBA, and the arm filter resistors"""
    names = ["xcrm", "xtrm", "xrrm", "xfrm"]
    half = devices[names[0]]["l"] / 2
    first, second = {}, {}
    for name in names:
        top, bottom = devices[name]["pins"][:2]
        middle = name + ".mid"
        first[name] = resistor_slot(devices, name, top, middle)
        second[name] = resistor_slot(devices, name, bottom, middle)
        first[name]["l"] = second[name]["l"] = half

    def end(like, length):
        slot = resistor_slot(devices, None, "vss", "vss", like=like)
        slot["l"] = length
        return slot

    margin = [first[n] for n in names] + [second[n] for n in reversed(names)]
    filters = resistor_segments(devices, "fac.xres", 8) + [end("fac.xres", 7.5)] + \
        resistor_segments(devices, "fat.xres", 8)
    return [end("xcrm", half)] + margin + [end("xcrm", half), end("fac.xres", 7.5)] + filters + \
        [end("fac.xres", 7.5)]


def shifter_row(devices):
    slots = []
    for name in SHIFTERS:
        slot = mos_slot(devices, name)
        slot["pad"] = ISLAND_PAD
        slots.append(slot)
    return slots


def kit_strip(devices, names):
    """outputs take the tracks above the row, except on nand2, whose pins only fit with its A input above"""
    up = {name: ("A",) if devices[name]["model"].endswith("nand2_1") else ("X", "Y") for name in names}
    return kit_row(devices, names, up)


def floorplan(devices):
    kit = [name for name, device in devices.items() if device["model"].startswith("sky130_fd_sc_hd__")]
    order = ["xisl", "fac.xbin", "fac.xbout", "xiac", "rcr.xinv", "rcr.xbuf", "fat.xbin", "fat.xbout", "xiat",
             "rtr.xinv", "rtr.xbuf", "xoc", "xtcb", "xsmc", "xstc", "xinc", "xbfc", "xot", "xttb", "xsmt", "xstt",
             "xint", "xbft"]
    if sorted(order) != sorted(kit):
        sys.exit(f"tracker: kit cells not in the strip {sorted(set(kit) - set(order))}")
    logic = {"name": "logic", "well": "kit", "flush": "right", "rows": [kit_strip(devices, order)]}

    passive = {"name": "passive", "well": "p", "rows": [margin_row(devices), shifter_row(devices)]}

    # each matched group sits at the right end of its own row, next to the straps, and the n and p
    # halves of each loop and of each comparator face each other across an n-well edge, the loops
    # across the lower one and the comparators across the upper one, so that their nodes' wiring
    # stays short; the kit strip lies at the top, next to the comparator outputs
    row = lambda names: [mos_slot(devices, name) for name in names]
    loops_n = {"name": "loops_n", "well": "p", "flush": "right", "rows": [
        row(["xnbs", "xnb", "xnpb", "xcpn", "xtpn", "xcdsw", "xtdsn"]) + group(devices, ["xfsd", "xfsk"]),
        row(["xttail"]) + centroid(devices, "xtinp", "xtinm", 4) + centroid(devices, "xtns", "xtos", 2),
        row(["xctail"]) + centroid(devices, "xcinp", "xcinm", 2) + row(["xctwin", "xcfol"]),
    ]}
    loops_p = {"name": "loops_p", "well": "n", "flush": "right", "rows": [
        centroid(devices, "xcld", "xclo", 2),
        group(devices, ["xtou", "xtlu", "xtld", "xtod"]) + row(["xttwin", "xtfol"]),
        row(["xpbs", "xcpp", "xtpp", "xtdsp", "rcr.xsrc", "rtr.xsrc"]) +
        group(devices, ["xcbs", "xtbs", "xppb", "xrbs", "xfsp"]),
    ]}
    compare_n = {"name": "compare_n", "well": "p", "flush": "right", "rows": [
        row(["xtcr", "xttr", "xmcr", "xmtr", "rcr.xclr", "rtr.xclr"]),
        row(["mt.xtail"]) + centroid(devices, "mt.xinm", "mt.xinp", 4) + row(["mt.xsink", "mt.xpout"]),
        row(["mc.xtail"]) + centroid(devices, "mc.xinm", "mc.xinp", 4) + row(["mc.xsink", "mc.xpout"]),
    ]}
    compare_p = {"name": "compare_p", "well": "n", "flush": "right", "rows": [
        centroid(devices, "mc.xload", "mc.xloadp", 2) + row(["mc.xpdiode", "mc.xpfirst", "mc.xgain"]),
        centroid(devices, "mt.xload", "mt.xloadp", 2) + row(["mt.xpdiode", "mt.xpfirst", "mt.xgain"]),
        row(["rcr.xsw", "rtr.xsw", "xtcs", "xtts", "xmcs", "xmts"]),
    ]}
    return [passive, loops_n, loops_p, compare_n, compare_p, logic]


def check_drawn(devices, arrays, elsewhere):
    """every device drawn, and the fingers of each adding up to its own width or length"""
    drawn = {}
    for array in arrays:
        for row in array["rows"]:
            for slot in row:
                if slot["name"]:
                    key = "l" if slot["model"] == RES else "w"
                    drawn[slot["name"]] = drawn.get(slot["name"], 0.0) + (0.0 if is_kit(slot) else slot[key])
    for name in elsewhere:
        drawn[name] = 0.0
    missing = set(devices) - set(drawn)
    if missing:
        sys.exit(f"tracker: not placed {sorted(missing)}")
    for name, size in drawn.items():
        device = devices[name]
        if device["model"] == MIM or device["model"].startswith("sky130_fd_sc_hd__"):
            continue
        want = device["l"] if device["model"] == RES else device["w"]
        if abs(size - want) > 1e-6:
            sys.exit(f"tracker: {name} drawn at {size:g}, schematic {want:g}")


# drawing

def islands(canvas, devices):
    """each shifter in its own n-well, tied by a tap beside it to the terminal on its well's net"""
    for slot, x0, gate_bottom in canvas.placed:
        if slot["name"] not in SHIFTERS:
            continue
        w, l = slot["w"], slot["l"]
        drain, _, source, well = devices[slot["name"]]["pins"]
        y_tie = gate_bottom - 0.165 if well == source else gate_bottom + l + 0.165
        x_tap = x0 + w + 0.75
        canvas.box("nwell", x0 - 0.4, gate_bottom - 0.65, x_tap + 0.45, gate_bottom + l + 0.65)
        canvas.box("nsd", x_tap - 0.25, y_tie - 0.25, x_tap + 0.25, y_tie + 0.25)
        canvas.box("li", x_tap - 0.085, y_tie - 0.165, x_tap + 0.085, y_tie + 0.165)
        canvas.box("nsc", x_tap - 0.085, y_tie - 0.085, x_tap + 0.085, y_tie + 0.085)
        canvas.box("mcon", x_tap - 0.085, y_tie - 0.085, x_tap + 0.085, y_tie + 0.085)
        canvas.box("m1", x0 + w - 0.2, y_tie - 0.115, x_tap + 0.145, y_tie + 0.115)


def draw_cap(canvas, x0, y0, w, l, wire_y):
    """a MIM on the m3 sheet below it; its top plate reaches a via4 on a tab to its right at wire_y"""
    canvas.box("mimcap", x0, y0, x0 + w, y0 + l)
    canvas.box("mimcc", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    canvas.box("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    canvas.box("m4", x0 + w - 1.0, wire_y - 0.8, x0 + w + TAB, wire_y + 0.8)
    x_via = x0 + w + TAB - 0.8
    canvas.box("via4", x_via - 0.59, wire_y - 0.59, x_via + 0.59, wire_y + 0.59)
    return x_via


def wire_to_strap(canvas, x_from, y, strap):
    canvas.box("m5", x_from - WIRE, y - WIRE, strap + WIRE, y + WIRE)
    canvas.box("via4", strap - 0.59, y - 0.59, strap + 0.59, y + 0.59)
    canvas.box("via3", strap - 0.16, y - 0.16, strap + 0.16, y + 0.16)


def plate_tie(canvas, x, y):
    """via3 from an m3 plate to m4, then via4 to m5 beside it; returns the via4 centre"""
    canvas.box("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.box("m4", x - 0.3, y - 0.8, x + 2.2, y + 0.8)
    canvas.box("via4", x + 1.6 - 0.59, y - 0.59, x + 1.6 + 0.59, y + 0.59)
    return x + 1.6


def draw_caps(canvas, devices, width, bottom, top, strap_x, ends):
    """holds one above the other at the bottom left, far from the kit strip at the top, the state
    capacitors in a column to their right and the other capacitors in rows above them, all on one
    vss sheet of m3; every top plate (and the sheet) reaches its strap on m5, each wire at its own
    height"""
    caps = {name: device for name, device in devices.items() if device["model"] == MIM}
    taken = []

    def wire_y(low, high):
        for k in range(400):
            y = low + 1.0 + k * 0.2
            if y > high - 1.0:
                break
            if all(abs(y - other) >= 2 * WIRE + WIRE_GAP for other in taken):
                taken.append(y)
                return y
        sys.exit("tracker: no height left for a capacitor's m5 wire")

    def place(name, x0, y0):
        device = caps.pop(name)
        w, l = device["w"], device["l"]
        y = wire_y(y0, y0 + l)
        x_via = draw_cap(canvas, x0, y0, w, l, y)
        net = device["pins"][0]
        wire_to_strap(canvas, x_via, y, strap_x[net])
        ends[net].append(y)
        return x0 + w + TAB + CAP_GAP

    hold = devices["xchc"]["l"]
    y_crest = bottom + 1.5
    y_trough = y_crest + hold + CAP_GAP
    place("xchc", 1.5, y_crest)
    place("xcht", 1.5, y_trough)

    # the state capacitors in a staircase, so that each one's wire finds its own height
    y = y_trough + hold + CAP_GAP
    for k, name in enumerate(["xtcc", "xttc", "xmcc", "xmtc"]):
        place(name, 1.5 + k * (caps[name]["w"] + TAB + CAP_GAP), y + k * (2 * WIRE + WIRE_GAP + 0.1))
    y += 3 * (2 * WIRE + WIRE_GAP + 0.1) + 5.0 + CAP_GAP
    for names in (["xcnb", "fac.xcap", "fat.xcap"], ["rcr.xcap", "rtr.xcap"]):
        height = max(caps[name]["l"] for name in names)
        x = 1.5
        for name in names:
            x = place(name, x, y)
        if x > width + 2.0:
            sys.exit("tracker: a capacitor row is wider than the arrays")
        y += height + CAP_GAP
    sheet_top = y - CAP_GAP + 1.5
    sheet_right = width - 1.0
    canvas.box("m3", 0.5, bottom + 0.5, sheet_right, sheet_top)

    # the sheet's own tie to vss, at its right edge
    y_tie = wire_y(bottom, sheet_top)
    x_via = plate_tie(canvas, sheet_right - 4.0, y_tie)
    wire_to_strap(canvas, x_via, y_tie, strap_x["vss"])
    ends["vss"].append(y_tie)

    # pbias decoupling above the sheet on its own plate, tied to vdd
    device = caps.pop("xcpb")
    w, l = device["w"], device["l"]
    y0 = sheet_top + 1.5 + 0.3
    if y0 + l + 0.3 > top:
        sys.exit("tracker: no room for xcpb")
    canvas.box("m3", 1.2, y0 - 0.3, 1.5 + w + TAB + 4.0, y0 + l + 0.3)
    y = wire_y(y0, y0 + l)
    x_via = draw_cap(canvas, 1.5, y0, w, l, y)
    top_net, bottom_net = device["pins"][:2]
    wire_to_strap(canvas, x_via, y, strap_x[top_net])
    ends[top_net].append(y)
    y_vdd = wire_y(y0, y0 + l)
    x_via = plate_tie(canvas, 1.5 + w + TAB + 1.0, y_vdd)
    wire_to_strap(canvas, x_via, y_vdd, strap_x[bottom_net])
    ends[bottom_net].append(y_vdd)
    if caps:
        sys.exit(f"tracker: capacitors not placed {sorted(caps)}")


def draw(ports, devices, arrays):
    canvas = Canvas()
    caps = [name for name, device in devices.items() if device["model"] == MIM]
    plates = {net for name in caps for net in devices[name]["pins"]}
    leaving = leaving_nets(arrays, ports, plates | set(PROBED))

    width = max(row_width(row) for array in arrays for row in array["rows"]) + 2 * (MARGIN + RING)
    order = [net for net in ANALOG_STRAPS if net in leaving] + \
        sorted(net for net in leaving if net not in ANALOG_STRAPS)
    strap_x = {net: width + 2.2 + k * STRAP for k, net in enumerate(order)}
    reach = {net: [] for net in order}
    top, extent = draw_arrays(canvas, arrays, width, strap_x, leaving, reach)
    islands(canvas, devices)

    ends = {net: [] for net in order}
    draw_caps(canvas, devices, width, extent["passive"][0], top, strap_x, ends)
    draw_straps(canvas, order, strap_x, reach, ports, top, ends)

    for net in PROBED:
        if net not in ports:
            low = min(reach[net] + ends[net])
            canvas.label(net, "m3", strap_x[net] - 0.2, low - 0.25, strap_x[net] + 0.2, low + 0.25, False)
    return canvas


def main():
    ports, devices = schematic("tracker", CELLS, paths=True)
    arrays = floorplan(devices)
    check_drawn(devices, arrays, [name for name, device in devices.items() if device["model"] == MIM])
    build("tracker", draw(ports, devices, arrays))


if __name__ == "__main__":
    main()
