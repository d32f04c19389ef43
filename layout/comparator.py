#!/usr/bin/env python3
"""Draws the arming comparator through Magic into build/layout/comparator.gds. Devices, sizes and nets
are read from its cell file; placement, dummies and wiring are this script's own."""
from primitives import (MIM, MARGIN, RING, STRAP, Canvas, build, check_placed, draw_arrays, draw_mim,
                        draw_straps, dummy, kit_row, leaving_nets, mos_slot, pattern, resistor_slot, row_width,
                        schematic, strap_order)

CELLS = ["circuits/comparator.spice"]
STAGES = ["chi", "clo", "ccm"]

# the stages' high-impedance nodes and outputs take the nearest straps, since their wiring slows the
# stages; in and the ladder taps sit between supply straps at the far side
NEAR_STRAPS = ["chi.o1", "hi", "clo.o1", "lo", "chi.d1", "clo.d1", "ccm.o1", "zero", "ccm.d1"]
FAR_STRAPS = ["pd", "iref", "ibias", "vdd", "vhigh", "vss", "in", "vref", "vlow"]

# each net of the latch keeps to one side of the kit row, so that it needs no strap
KIT_UP = {"xsinv": ("Y",), "xcali": ("A",), "xzon": ("Y",), "xzoff": ("Y",), "xclr1": ("Y",), "xclr2": ("A",),
          "xhib": ("A",), "xlob": ("A",), "xsetc": ("Y",), "xsett": ("Y",), "xlc1": ("B",), "xlc2": ("A", "Y"),
          "xlt1": ("B",), "xlt2": ("A", "Y")}

# the buffer of hi sits in the crest stage's column, so that hi needs no strap in the other
CREST_KIT = ["xhis", "xhib", "xrstt"]
KIT_ORDER = ["xsinv", "xcali", "xzon", "xzoff", "xom", "xclr1", "xclr2", "xsetc", "xlc2", "xlc1", "xrstc", "xoc",
             "xlos", "xlob", "xsett", "xlt2", "xlt1", "xot"]


# placement

def pair_rows(devices, stage):
    """four fingers a side in two rows, so that both sides share their centroid in x and y"""
    inp = [f"{stage}.xinp{k}" for k in range(1, 5)]
    inn = [f"{stage}.xinn{k}" for k in range(1, 5)]
    lower = pattern(devices, "dBAABd", {"A": inp[:2], "B": inn[:2]})
    upper = pattern(devices, "dABBAd", {"A": inp[2:], "B": inn[2:]})
    return lower, upper


def ladder_row(devices):
    """the two chains interleaved ABBA, so that both share a centroid; every other segment of a chain
    is turned over, so that neighbours in the chain meet on one side of the row"""
    upper = [f"xrh{k}" for k in range(1, 13)]
    lower = [f"xrl{k}" for k in range(1, 13)]
    order = []
    for k in range(0, 12, 2):
        order += [upper[k], lower[k], lower[k + 1], upper[k + 1]]
    slots = []
    for name in order:
        chain = upper if name in upper else lower
        first, second = devices[name]["pins"][:2]
        if chain.index(name) % 2:
            first, second = second, first
        slots.append(resistor_slot(devices, name, first, second))
    end = resistor_slot(devices, None, "vss", "vss", like="xrh1")
    return [end, end] + slots + [end, end]


def floorplan(devices):
    """two columns of arrays on either side of the strap columns: the ladder and the crest stage on the
    left, the references, the trough and search stages and the logic on the right, with every pair just
    below its load mirror and both nearest the straps"""
    misc = lambda names: [mos_slot(devices, name) for name in names]
    stage_misc = lambda stage, names: misc([f"{stage}.{name}" for name in names])
    hi, lo, cm = (pair_rows(devices, stage) for stage in STAGES)
    mirror = lambda stage: pattern(devices, "dABBAd", {"A": [f"{stage}.xld1", f"{stage}.xld2"],
                                                        "B": [f"{stage}.xlo1", f"{stage}.xlo2"]})

    # stage bias units about the ibias diodes, their switches, and the ladder sink and source feed
    # between the two iref diode units
    units = ["chi.xtail1", "chi.xtail2", "ccm.xtail1", "xnb1", "xnb2", "ccm.xtail2", "clo.xtail1", "clo.xtail2"]
    bias = [dummy(devices, "xnb1")] + misc(units) + [dummy(devices, "xnb1")]
    switches = misc([f"{stage}.xtail_on" for stage in STAGES] + ["xnbs", "xnrs"])
    sinks = pattern(devices, "dABCAd", {"A": ["xnr1", "xnr2"], "B": ["xnlow"], "C": ["xnpd"]})

    left = [
        {"name": "ladder", "well": "p", "rows": [ladder_row(devices)]},
        {"name": "crest_pair", "well": "p", "rows": [stage_misc("chi", ["xsk"]) + hi[0],
                                                     stage_misc("chi", ["xpout"]) + hi[1]]},
        {"name": "crest_mirror", "well": "n", "rows": [
            pattern(devices, "dABBAd", {"A": ["xppd1", "xppd2"], "B": ["xphigh1", "xphigh2"]}) + misc(["xppds"])
            + stage_misc("chi", ["xpo1", "xpd1", "xcs"]) + mirror("chi")]},
        {"name": "crest_logic", "well": "kit", "rows": [kit_row(devices, CREST_KIT, up=KIT_UP)]},
    ]
    right = [
        {"name": "references", "well": "p", "rows": [bias + switches + sinks]},
        {"name": "other_pairs", "well": "p", "rows": [cm[0] + stage_misc("ccm", ["xsk", "xpout"]), cm[1],
                                                      lo[0], lo[1] + stage_misc("clo", ["xsk", "xpout"])]},
        {"name": "other_mirrors", "well": "n", "rows": [
            mirror("clo") + stage_misc("clo", ["xcs", "xpo1", "xpd1"]) + mirror("ccm")
            + stage_misc("ccm", ["xcs", "xpo1", "xpd1"])]},
        {"name": "logic", "well": "kit", "rows": [kit_row(devices, KIT_ORDER, up=KIT_UP)]},
    ]
    return left, right


# drawing

def used(column):
    return {net for array in column for row in array["rows"] for slot in row for side in ("up", "down")
            for net in slot[side].values()}


def draw(ports, devices, left, right):
    canvas = Canvas()
    caps = [device for device in devices.values() if device["model"] == MIM]
    leaving = leaving_nets(left + right, ports, [net for cap in caps for net in cap["pins"]] + ["vhigh", "vlow"])

    # each column has its own straps, so that no track crosses into the other's; a net of both columns
    # has a strap on each side, joined on metal 4
    widths = [max(row_width(row) for array in column for row in array["rows"]) + 2 * (MARGIN + RING)
              for column in (left, right)]
    nets = [used(left) & leaving, used(right) & leaving]
    shared = nets[0] & nets[1]
    ranked = [net for net in NEAR_STRAPS if net in leaving]
    ranked += [net for net in strap_order(ports, leaving, FAR_STRAPS) if net not in ranked]
    left_order = [net for net in ranked if net in nets[0] - shared] + [net for net in ranked if net in shared]
    right_order = [net for net in ranked if net in shared] + [net for net in reversed(ranked) if net in nets[1] - shared]
    strap_left = {net: widths[0] + 2.2 + k * STRAP for k, net in enumerate(left_order)}
    start = strap_left[left_order[-1]] + 2 * STRAP
    strap_right = {net: start + k * STRAP for k, net in enumerate(right_order)}
    right_x = strap_right[right_order[-1]] + 2.2

    reach_left = {net: [] for net in left_order}
    reach_right = {net: [] for net in right_order}
    top_left, extent = draw_arrays(canvas, left, widths[0], strap_left, leaving, reach_left)
    top_right, _ = draw_arrays(canvas, right, widths[1], strap_right, leaving, reach_right, x0=right_x)
    top = max(top_left, top_right)

    # ladder capacitors beside the ladder, their vss plates on metal 3
    ends_left = {}
    cap_x = widths[0] - 8.0
    for k, cap in enumerate(caps):
        cap_y = extent["ladder"][0] + 4.0 + k * 9.0
        for net, (wire_y, wire_left) in zip(cap["pins"], draw_mim(canvas, cap_x, cap_y, cap["w"], cap["l"])):
            canvas.box("m4", wire_left, wire_y - 0.5, strap_left[net] + 0.3, wire_y + 0.5)
            canvas.box("via3", strap_left[net] - 0.16, wire_y - 0.16, strap_left[net] + 0.16, wire_y + 0.16)
            ends_left.setdefault(net, []).append(wire_y)

    # metal 4 jumpers between the two straps of a shared net, above the capacitor wires
    ends_right = {}
    for k, net in enumerate(net for net in ranked if net in shared):
        jump_y = extent["ladder"][1] + 1.0 + k * 1.0
        canvas.box("m4", strap_left[net] - 0.2, jump_y - 0.3, strap_right[net] + 0.2, jump_y + 0.3)
        for sx in (strap_left[net], strap_right[net]):
            canvas.box("via3", sx - 0.16, jump_y - 0.16, sx + 0.16, jump_y + 0.16)
        ends_left.setdefault(net, []).append(jump_y)
        ends_right.setdefault(net, []).append(jump_y)

    # straps, ports at the top edge and labelled once
    draw_straps(canvas, left_order, strap_left, reach_left, ports, top, ends_left)
    draw_straps(canvas, right_order, strap_right, reach_right, [net for net in ports if net not in left_order],
                top, ends_right)

    # the ladder taps are probed by the benches, so they are named in the top cell too
    for net in ("vhigh", "vlow"):
        low = min(reach_left[net])
        canvas.label(net, "m3", strap_left[net] - 0.2, low - 0.25, strap_left[net] + 0.2, low + 0.25, False)
    return canvas


def main():
    ports, devices = schematic("comparator", CELLS, paths=True)
    left, right = floorplan(devices)
    check_placed(devices, left + right, [name for name, device in devices.items() if device["model"] == MIM])
    build("comparator", draw(ports, devices, left, right))


if __name__ == "__main__":
    main()
