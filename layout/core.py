#!/usr/bin/env python3
"""Draws the core (preamp and idac) through Magic into build/layout/core.gds. Devices, sizes and nets
are read from the cell files; placement, dummies and wiring are this script's own."""
import math
import re

from primitives import (MIM, MARGIN, RING, STRAP, Canvas, build, check_placed, draw_arrays,
                        draw_mim, draw_straps, dummy, leaving_nets, mos_slot, pattern, resistor_slot, row_width,
                        schematic, spread, strap_order)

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

def draw(ports, devices, arrays):
    canvas = Canvas()
    mim = next(device for device in devices.values() if device["model"] == MIM)
    leaving = leaving_nets(arrays, ports, mim["pins"])

    # straps in columns to the right of the arrays
    width = max(row_width(row) for array in arrays for row in array["rows"]) + 2 * (MARGIN + RING)
    order = strap_order(ports, leaving, ANALOG_STRAPS)
    strap_x = {net: width + 2.2 + k * STRAP for k, net in enumerate(order)}
    reach = {net: [] for net in order}
    top, extent = draw_arrays(canvas, arrays, width, strap_x, leaving, reach)

    # miller capacitor beside the narrow dac arrays, over their tracks, with its plates taken to the straps
    mim_x = width - mim["w"] - 6.0
    mim_y = extent["dac_n"][0] + 2.0
    plates = list(zip(mim["pins"], draw_mim(canvas, mim_x, mim_y, mim["w"], mim["l"])))
    for net, (wire_y, wire_left) in plates:
        canvas.box("m4", wire_left, wire_y - 0.5, strap_x[net] + 0.3, wire_y + 0.5)

    # straps, ports at the top edge
    draw_straps(canvas, order, strap_x, reach, ports, top, {net: [wire_y] for net, (wire_y, _) in plates})
    for net, (wire_y, _) in plates:
        canvas.box("via3", strap_x[net] - 0.16, wire_y - 0.16, strap_x[net] + 0.16, wire_y + 0.16)

    # fb is probed by the benches, so it is named in the top cell too
    low = min(reach["fb"])
    canvas.label("fb", "m3", strap_x["fb"] - 0.2, low - 0.25, strap_x["fb"] + 0.2, low + 0.25, False)
    return canvas


def main():
    ports, devices = schematic("core", CELLS)
    arrays = floorplan(devices)
    check_placed(devices, arrays, [name for name, device in devices.items() if device["model"] == MIM])
    build("core", draw(ports, devices, arrays))


if __name__ == "__main__":
    main()
