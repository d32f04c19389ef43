#!/usr/bin/env python3
"""Draws the core (preamp and idac) through Magic into build/layout/core.gds. Devices, sizes and nets
are read from the cell files; placement, dummies and wiring are this script's own."""
import math
import re
import sys

from primitives import (MIM, MARGIN, RING, STRAP, TRACK, Canvas, build, check_placed, draw_arrays, draw_mim,
                        draw_straps, dummy, leaving_nets, mos_slot, pattern, resistor_slot, row_width, schematic,
                        shifted, spread, strap_order)

CELLS = ["circuits/core.spice", "circuits/preamp.spice", "circuits/idac.spice"]

# the analog nets take the right-hand straps, each between quiet neighbours
ANALOG_STRAPS = ["ibias", "iref", "vref", "inp", "vss", "fb", "preamp.amp.tail", "preamp.amp.mirror", "vdd",
                 "preamp.amp.stage1", "preamp.amp.zero", "out", "preamp.feedback.tap"]


# placement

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

    amp_p = {"name": "amplifier_p", "well": "n", "rows": [
        pattern(devices, "dABBAd", {"A": named("xload")[:2], "B": named("xload")[2:]})
        + misc(["xsleep_p", "xpark_mirror", "xpark_stage1", "xswitch_p"]),
        pattern(devices, "dCCCCd", {"C": named("xdrive")}),
    ]}

    amp_n = {"name": "amplifier_n", "well": "p", "rows": [
        mirrored_row(devices, "xbias", [named("xsink"), named("xtail")], "xtail1")
        + misc(["xsleep_n", "xpark_bias", "xswitch_n"]),
        pattern(devices, "dBAABd", {"A": named("xinp"), "B": named("xinn")}),
        pattern(devices, "dABBAd", {"A": named("xinp")[2:], "B": named("xinn")[2:]}),
    ]}

    dac_n = {"name": "dac_n", "well": "p", "rows": [misc(switches_n)] + centroid_rows(
        devices, [bank("n", 4), bank("n", 3), bank("n", 2), bank("n", 1), named("xref_n"), named("xref_sink")],
        [("xhalf_n1", "xhalf_n2"), (bank("n", 0)[0], None)], "xunit_n4_1")}

    dac_p = {"name": "dac_p", "well": "n", "rows": centroid_rows(
        devices, [bank("p", 4), bank("p", 3), bank("p", 2), bank("p", 1), named("xref_p")],
        [("xhalf_p1", "xhalf_p2"), (bank("p", 0)[0], None)], "xunit_p4_1") + [misc(switches_p)]}
    return [feedback, amp_p, amp_n], [dac_n, dac_p]


# drawing

def nets_of(arrays):
    return {net for array in arrays for row in array["rows"] for slot in row
            for side in ("up", "down") for net in slot[side].values()}


def dac_order(ports, dac_n, dac_p, leaving):
    """nets of the n array alone nearest it and those of the p array alone nearest that, the shared ones
    between; fb lies between iref and vss"""
    in_n, in_p = nets_of([dac_n]) & leaving, nets_of([dac_p]) & leaving
    quiet = [net for net in ("iref", "fb", "vss") if net in in_n]
    bias = sorted(net for net in in_n & in_p if net.endswith("bias"))
    rails = [net for net in ("vdd",) if net in in_p - in_n]
    shared = in_n & in_p - set(quiet + bias)
    digital = [net for net in ports if net in shared] + sorted(net for net in shared if net not in ports)
    placed = set(quiet + bias + rails + digital)
    return sorted(in_n - in_p - placed) + quiet + digital + bias + rails + sorted(in_p - in_n - placed)


def draw(ports, devices, amplifier, dacs):
    canvas = Canvas()
    mim = next(device for device in devices.values() if device["model"] == MIM)
    leaving = leaving_nets(amplifier + dacs, ports, mim["pins"])
    amp_nets = (nets_of(amplifier) & leaving) | set(mim["pins"])
    dac_nets = nets_of(dacs) & leaving

    # the amplifier's straps at the right edge; the dac's in a column between its two arrays
    width = max(row_width(row) for array in amplifier for row in array["rows"]) + 2 * (MARGIN + RING)
    order = strap_order(ports, amp_nets, ANALOG_STRAPS)
    strap_x = {net: width + 2.2 + k * STRAP for k, net in enumerate(order)}
    reach = {net: [] for net in order}

    dac_n, dac_p = dacs
    dac_width = {array["name"]: max(row_width(row) for row in array["rows"]) + 2 * (MARGIN + RING)
                 for array in dacs}
    inner = dac_order(ports, dac_n, dac_p, leaving)
    inner_x = {net: dac_width["dac_n"] + 2.2 + k * STRAP for k, net in enumerate(inner)}
    dac_p_x = inner_x[inner[-1]] + 2.2
    if dac_p_x + dac_width["dac_p"] > width:
        sys.exit("layout: the dac arrays and their straps are wider than the amplifier")

    # feedback, amplifier pmos and nmos from the bottom, the dac above with its strap column
    top, extent = draw_arrays(canvas, amplifier, width, strap_x, leaving, reach)
    dac_y = top + 2.5
    reach_n = {net: [] for net in inner}
    reach_p = {net: [] for net in inner}
    top_n, _ = draw_arrays(canvas, [dac_n], dac_width["dac_n"], inner_x, leaving, reach_n, y=dac_y)
    scratch = Canvas()
    top_p, _ = draw_arrays(scratch, [dac_p], dac_width["dac_p"], {net: x - dac_p_x for net, x in inner_x.items()},
                           leaving, reach_p, y=dac_y)
    canvas.lines += shifted(scratch, dac_p_x).lines
    top = max(top_n, top_p)

    # tracks from the two arrays at one height would short where they overlap in the strap column
    for net_n, ys_n in reach_n.items():
        for net_p, ys_p in reach_p.items():
            if net_n != net_p and inner_x[net_p] - inner_x[net_n] < STRAP + 0.2 and \
                    any(abs(a - b) < TRACK for a in ys_n for b in ys_p):
                sys.exit(f"layout: dac tracks of {net_n} and {net_p} meet in the strap column")
    inner_reach = {net: reach_n[net] + reach_p[net] for net in inner}

    # nets of both halves join their two straps by m4 over the p array
    ends = {}
    inner_ends = {}
    joined = sorted(amp_nets & dac_nets, key=order.index)
    for k, net in enumerate(joined):
        wire_y = dac_y + 2.0 + k * 1.6
        canvas.box("m4", inner_x[net] - 0.3, wire_y - 0.5, strap_x[net] + 0.3, wire_y + 0.5)
        for x in (inner_x[net], strap_x[net]):
            canvas.box("via3", x - 0.16, wire_y - 0.16, x + 0.16, wire_y + 0.16)
        ends[net] = [wire_y]
        inner_ends[net] = [wire_y]

    # miller capacitor beside the feedback row, between the row's leaving tracks below and above it
    low, high = extent["feedback"]
    tracks = sorted(y for net in reach for y in reach[net] if low < y < high)
    _, below, above = max((b - a, a, b) for a, b in zip(tracks, tracks[1:]))
    mim_x = row_width(amplifier[0]["rows"][0]) + 2 * (MARGIN + RING) + 0.6
    mim_y = (below + above - mim["l"]) / 2
    if above - below < mim["l"] + 1.0 or mim_x + mim["w"] + 2.0 > width + 2.0:
        sys.exit("layout: the miller capacitor does not fit beside the feedback row")
    plates = list(zip(mim["pins"], draw_mim(canvas, mim_x, mim_y, mim["w"], mim["l"])))
    for net, (wire_y, wire_left) in plates:
        canvas.box("m4", wire_left, wire_y - 0.5, strap_x[net] + 0.3, wire_y + 0.5)
        canvas.box("via3", strap_x[net] - 0.16, wire_y - 0.16, strap_x[net] + 0.16, wire_y + 0.16)
        ends.setdefault(net, []).append(wire_y)

    # straps, ports at the top edge
    draw_straps(canvas, order, strap_x, reach, ports, top, ends)
    draw_straps(canvas, inner, inner_x, inner_reach, [net for net in ports if net not in joined], top, inner_ends)

    # fb is probed by the benches, so it is named in the top cell too
    low = min(reach["fb"])
    canvas.label("fb", "m3", strap_x["fb"] - 0.2, low - 0.25, strap_x["fb"] + 0.2, low + 0.25, False)
    return canvas


def main():
    ports, devices = schematic("core", CELLS)
    amplifier, dacs = floorplan(devices)
    check_placed(devices, amplifier + dacs, [name for name, device in devices.items() if device["model"] == MIM])
    build("core", draw(ports, devices, amplifier, dacs))


if __name__ == "__main__":
    main()
