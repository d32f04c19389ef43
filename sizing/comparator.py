#!/usr/bin/env python3
"""Device sizes of the arming comparator, from the gm/ID tables."""
import gmid

TAIL_UA = 1.0
LADDER_UA = 0.5
VREF = 0.9
# 70 mV less what the extracted stages add at the comparator bench's 5 mV/us ramp (3.2 to 3.6 mV at
# tt); the taps come out 0.4 to 0.8 mV above this figure
LADDER_MV = 65.95
IREF_R_OHM = 892e3
SEGMENTS = 12

# res_high_po at w=0.69 in the kit's model: one head a segment, and the body at 325 ohm/sq on l + 0.247
HEAD_OHM = 345.83 / (0.689 + 0.1558)
BODY_OHM_PER_UM = 325.0 / 0.689


def main():
    # input pair: weak inversion for gm, area for offset
    pair = gmid.lookup("nfet_01v8_lvt", "tt", 2.0, 22)
    width = TAIL_UA / 2 / pair["id_ua_per_um"]
    print(f"input pair nfet_01v8_lvt L=2: {width:.1f} um at gm/ID 22, chosen W=20 as four 5/2 fingers for offset area")

    # headroom of the pair at the lowest threshold, slow and cold
    cold = gmid.lookup("nfet_01v8_lvt", "ss_cold", 2.0, 22)
    print(f"  vgs at ss_cold {cold['vgs']:.3f} V, tail left at 0.83 V input: {0.83 - cold['vgs']:.3f} V")

    # loads: low gm/ID so their mismatch adds little to the pair's; the tables stop at L=8
    load = gmid.lookup("pfet_01v8_lvt", "tt", 8.0, 8)
    print(f"load pfet_01v8_lvt L=8: {TAIL_UA / 2 / load['id_ua_per_um']:.2f} um at gm/ID 8, "
          f"chosen W=4 L=16 as two 2/16 fingers")
    for corner in ("tt", "ss_cold", "ff_hot"):
        print(f"  {corner}: vsg {gmid.lookup('pfet_01v8_lvt', corner, 8.0, 8)['vgs']:.3f} V at L=8, gm/ID 8")

    # threshold ladder: iref * ratio * r = vref * ratio * r / r_bias, in equal segments
    ratio = LADDER_UA / (VREF / IREF_R_OHM * 1e6)
    ladder_ohm = LADDER_MV * 1e-3 * IREF_R_OHM / (VREF * ratio)
    segment = (ladder_ohm / SEGMENTS - HEAD_OHM) / BODY_OHM_PER_UM - 0.247
    print(f"ladder: mirror ratio {ratio:.2f}, R = {ladder_ohm / 1e3:.1f} kOhm, "
          f"{SEGMENTS} res_high_po segments of w=0.69 l={segment:.2f} um")

    for corner in ("tt", "ss_cold", "ff_hot"):
        bias = gmid.lookup("nfet_01v8", corner, 2.0, 15)
        print(f"{corner}: nfet_01v8 L=2 mirror vgs {bias['vgs']:.3f} V at gm/ID 15")


if __name__ == "__main__":
    main()
