#!/usr/bin/env python3
"""Draws the bias block into build/layout/bias.gds. Devices, sizes and nets are read from
circuits/bias.spice; placement, dummies and wiring are this script's own."""
import sys

from primitives import (MARGIN, MIM, RING, STRAP, Canvas, build, check_placed, draw_arrays, draw_mim,
                        draw_straps, dummy, leaving_nets, mos_slot, resistor_slot, row_width,
                        schematic, shifted, strap_order)

CELLS = ["circuits/bias.spice"]

# left to right, each analog net between quiet ones; the resistor column's nets come last
ANALOG_STRAPS = ["core.kick", "core.st", "ibias_pre", "ibias_cmp", "ibias_trk", "iref_dac", "iref_cmp", "core.p1",
                 "core.n1", "core.tail", "vref", "vdd", "core.d1", "core.g", "vss", "vr", "core.src", "core.cz"]


# placement

def nmos(devices):
    """the ratio-4 units at the corners of a 3 by 3 block round xmn1, then the vref/R amplifier"""
    unit = lambda name: mos_slot(devices, name)
    spare = lambda: dummy(devices, "xmn1")
    ratio = [
        [unit("xmn2a"), spare(), unit("xmn2b"), unit("xmsi_n")],
        [spare(), unit("xmn1"), spare()],
        [unit("xmn2c"), spare(), unit("xmn2d"), unit("xmoff_n1")],
    ]
    pair = [dummy(devices, "xmin_p"), unit("xmin_p"), unit("xmin_n"), dummy(devices, "xmin_p")]
    amplifier = pair + [unit(name) for name in ("xmtail", "xmclear", "xmkick", "xmkick_en")]
    return {"name": "nmos", "well": "p", "rows": ratio + [amplifier]}


def pmos(devices):
    """both mirrors in one 4 by 4 block, every output pair point-symmetric about its centre, with the
    p1 diode and the vref/R master next to it; the amplifier load and the switches above"""
    unit = lambda name: mos_slot(devices, name)
    spare = lambda: dummy(devices, "xmp3")
    block = [
        [unit("xmo_pre_a"), unit("xmo_cmp_a"), unit("xmo_trk_a"), unit("xmo_dac_a")],
        [unit("xmo_icmp_a"), unit("xmp3"), unit("xmr_a"), spare()],
        [spare(), unit("xmr_b"), unit("xmp4"), unit("xmo_icmp_b")],
        [unit("xmo_dac_b"), unit("xmo_trk_b"), unit("xmo_cmp_b"), unit("xmo_pre_b")],
    ]
    load = [dummy(devices, "xmld_a"), unit("xmld_a"), unit("xmld_b"), dummy(devices, "xmld_a")]
    switches = [unit(name) for name in ("xmsi_p", "xmpre", "xmoff_p1", "xmoff_g")]
    return {"name": "pmos", "well": "n", "rows": block + [load + switches]}


def resistors(devices):
    """the vref/R string between the nulling and the beta multiplier resistors, a dummy at each end;
    every other segment is turned over, so that neighbours in the string meet on one side"""
    string = [f"xrr{k}" for k in range(1, 9)]
    slots = []
    for k, name in enumerate(string):
        first, second = devices[name]["pins"][:2]
        slots.append(resistor_slot(devices, name, second, first) if k % 2 == 0
                     else resistor_slot(devices, name, first, second))
    zero, vr = devices["xrz"]["pins"][:2]
    source, ground = devices["xrs"]["pins"][:2]
    end = resistor_slot(devices, None, "vss", "vss", like="xrr1")
    row = [end, resistor_slot(devices, "xrz", zero, vr)] + slots + [resistor_slot(devices, "xrs", ground, source), end]
    return {"name": "resistors", "well": "p", "rows": [row]}


# drawing

def draw(ports, devices, column, string):
    canvas = Canvas()
    mims = [devices[name] for name in ("xcc", "xcst")]
    leaving = leaving_nets(column + [string], ports, [net for mim in mims for net in mim["pins"]])

    # the resistor column stands beside the transistors, and the transistor nets' straps run over its
    # bodies on m3; the nets of the resistor column take straps to its right
    width = max(row_width(row) for array in column for row in array["rows"]) + 2 * (MARGIN + RING)
    string_x = width + 2.5
    string_width = row_width(string["rows"][0]) + 2 * (MARGIN + RING)
    string_nets = {net for row in string["rows"] for slot in row for side in ("up", "down")
                   for net in slot[side].values()} & leaving
    order = strap_order(ports, leaving, ANALOG_STRAPS)
    inner = [net for net in order if net not in string_nets]
    outer = [net for net in order if net in string_nets]
    strap_x = {net: width + 2.2 + k * STRAP for k, net in enumerate(inner)}
    strap_x.update({net: string_x + string_width + 1.0 + k * STRAP for k, net in enumerate(outer)})
    if max(strap_x[net] for net in inner) + STRAP > string_x + string_width:
        sys.exit("layout: the straps of the transistor nets overrun the resistor column")
    reach = {net: [] for net in order}

    # a resistor track passes under the straps of other nets, where a via of a transistor track at its
    # height would short it, so the transistor column starts above the lower resistor tracks
    scratch = Canvas()
    string_top, _ = draw_arrays(scratch, [string], string_width,
                                {net: x - string_x for net, x in strap_x.items()}, leaving, reach)
    canvas.lines += shifted(scratch, string_x).lines
    lower = max(y for ys in reach.values() for y in ys if y < string_top / 2)
    upper = min(y for ys in reach.values() for y in ys if y > string_top / 2)
    top, _ = draw_arrays(canvas, column, width, strap_x, leaving, reach, y=lower + 1.0)
    if top > upper:
        sys.exit(f"layout: the transistor column reaches {top:.2f} um, into the resistor column's upper tracks")

    # capacitors stacked above the transistors, plates to their straps on m4
    ends = {}
    y = top + 2.5
    for mim in mims:
        plates = list(zip(mim["pins"], draw_mim(canvas, MARGIN, y, mim["w"], mim["l"])))
        for net, (wire_y, wire_left) in plates:
            canvas.box("m4", wire_left, wire_y - 0.5, strap_x[net] + 0.3, wire_y + 0.5)
            canvas.box("via3", strap_x[net] - 0.16, wire_y - 0.16, strap_x[net] + 0.16, wire_y + 0.16)
            ends.setdefault(net, []).append(wire_y)
        y += mim["l"] + 2.5
    top = y - 2.5

    draw_straps(canvas, order, strap_x, reach, ports, max(top, string_top), ends)
    return canvas


def main():
    ports, devices = schematic("bias", CELLS)
    column = [nmos(devices), pmos(devices)]
    string = resistors(devices)
    check_placed(devices, column + [string], [name for name, device in devices.items() if device["model"] == MIM])
    build("bias", draw(ports, devices, column, string), gds_first=True)


if __name__ == "__main__":
    main()
