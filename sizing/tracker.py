#!/usr/bin/env python3
"""Device sizes of the crest/trough tracker, from the gm/ID tables."""
import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).parent / "tables"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VREF = 0.9

# preamplifier output at 1.62 V, and the extremes it reaches in each state
IN_LOW, IN_HIGH = 0.42, 1.38
CREST_ARM, TROUGH_ARM = VREF + 0.055, VREF - 0.055

# bias: the beta multiplier's 1 uA and its margin current through the follower resistors
IBIAS_UA = {"tt": 1.0, "ss_cold": 0.734, "ff_hot": 1.328}
SHIFT_UA = 0.61
OHM_PER_UM = 476.0
MARGIN_RM_UM = 17

HOLD_PF = 8.1
TAIL_UA = 2.0
FOLLOWER_MAX_UA = 2.0
DROOP_LIMIT_MV_PER_US = 0.2


def vgs_at(device, corner, length, density_ua_per_um):
    """VGS at which the device carries a current density, zero body bias. A length that is not
    tabulated is read from the next longer one, or the longest, at the same current per square."""
    rows = np.genfromtxt(TABLES / f"{device}_{corner}.csv", delimiter=",", names=True, skip_header=2)
    lengths = np.unique(rows["l_um"])
    longer = lengths[lengths >= length - 1e-9]
    table_length = longer.min() if longer.size else lengths.max()
    rows = rows[np.isclose(rows["l_um"], table_length)]
    density = density_ua_per_um * length / table_length
    return float(np.interp(math.log(density), np.log(rows["id_ua_per_um"]), rows["vgs_v"]))


def off_current_na(device, corner, length, width):
    rows = np.genfromtxt(TABLES / f"{device}_{corner}.csv", delimiter=",", names=True, skip_header=2)
    rows = rows[np.isclose(rows["l_um"], length)]
    return float(rows["id_ua_per_um"][0]) * width * 1e3


def lorentz_delay_us(margin_mv, peak_mv, half_width_us):
    """Time for a Lorentzian pulse to fall margin_mv from its peak."""
    return half_width_us * math.sqrt(margin_mv / (peak_mv - margin_mv))


def main():
    # margin: the shifter current through the same res_high_po on both sides
    print("margin m = shifter current x resistor, the same on both sides")
    for corner in CORNERS:
        current = SHIFT_UA * IBIAS_UA[corner]
        margin = current * MARGIN_RM_UM * OHM_PER_UM * 1e-3
        print(f"  {corner}: {current:.2f} uA, {margin:.1f} mV")

    # marking delay: fall of m_eff from the peak plus about 0.2 us of comparator delay
    for margin in (5.0, 6.5, 8.0):
        small = lorentz_delay_us(margin, 150, 6.25)
        big = lorentz_delay_us(margin, 480, 6.25)
        slow = lorentz_delay_us(margin, 150, 62.5)
        print(f"  m_eff {margin:.1f} mV: 20 kb/s {small:.2f} us (0.15 V), {big:.2f} us (0.48 V); "
              f"2 kb/s {slow:.1f} us")

    # crest domain at 1.62 V: hold = in - m - vsg of the lvt buffer, gate = hold + vgs of the twin
    print("crest headroom at ss_cold")
    buffer_vsg = vgs_at("pfet_01v8_lvt", "ss_cold", 1.0, SHIFT_UA * IBIAS_UA["ss_cold"] / 4)
    twin_vgs = vgs_at("nfet_01v8_lvt", "ss_cold", 0.5, FOLLOWER_MAX_UA * IBIAS_UA["ss_cold"] / 0.5)
    for level in (VREF, CREST_ARM, IN_HIGH):
        hold = level - 0.005 - buffer_vsg
        print(f"  in {level:.2f} V: hold {hold:.2f} V, follower gate at full current "
              f"{hold + twin_vgs:.2f} V (no body bias in the table; about 0.1 V more in the circuit)")
    print("  the first line is the parked level (floor), where the crest buffer's replica puts it")
    # crest OTA: lvt loads W=8 L=9 and nfet_01v8 pair W=4 L=8, half the tail each
    load_vsg = vgs_at("pfet_01v8_lvt", "ss_cold", 9.0, TAIL_UA * IBIAS_UA["ss_cold"] / 2 / 8)
    pair_vgs = vgs_at("nfet_01v8", "ss_cold", 8.0, TAIL_UA * IBIAS_UA["ss_cold"] / 2 / 4)
    print(f"  ota load drain {CORNERS['ss_cold'] - load_vsg:.2f} V; the pair stays saturated up to "
          f"in = {CORNERS['ss_cold'] - load_vsg + pair_vgs:.2f} V (no body bias)")
    # mark comparator: lvt loads W=8 L=6 and nfet_01v8 pair W=16 L=4, half of its 2 uA tail each
    mark_vsg = vgs_at("pfet_01v8_lvt", "ss_cold", 6.0, TAIL_UA * IBIAS_UA["ss_cold"] / 2 / 8)
    mark_vgs = vgs_at("nfet_01v8", "ss_cold", 4.0, TAIL_UA * IBIAS_UA["ss_cold"] / 2 / 16)
    print(f"  mark comparator load drain {CORNERS['ss_cold'] - mark_vsg:.2f} V; its pair stays "
          f"saturated up to inputs of {CORNERS['ss_cold'] - mark_vsg + mark_vgs:.2f} V (no body bias)")
    print("  the tables hold tt, ss_cold and ff_hot only, with nominal passives: the crossings with "
          "low passives (more bias current) and ss at 80 C are judged by make crossings, not here")

    # trough domain: hold = in + vsg of the lvt shifter + m, gate = hold - vsg of the twin
    print("trough headroom")
    for corner, supply in CORNERS.items():
        shift = vgs_at("pfet_01v8_lvt", corner, 0.5, SHIFT_UA * IBIAS_UA[corner] / 10)
        twin = vgs_at("pfet_01v8_lvt", corner, 1.0, 0.1 / 0.42)
        low, ceiling = IN_LOW + shift, VREF + shift
        print(f"  {corner}: shift {shift:.2f} V, hold {low:.2f} V at the lowest trough, parked at "
              f"{ceiling:.2f} V ({supply - ceiling:.2f} V below vdd); follower gate at 0.1 uA "
              f"{low - twin:.2f} V (body bias adds about 0.1 V)")

    # droop: leakage on each hold at ff_hot against the limit
    limit_na = DROOP_LIMIT_MV_PER_US * HOLD_PF
    twin = off_current_na("pfet_01v8_lvt", "ff_hot", 1.0, 0.42)
    crest = off_current_na("nfet_01v8_lvt", "ff_hot", 0.5, 0.5)
    switches = off_current_na("nfet_01v8", "ff_hot", 0.5, 2) + off_current_na("pfet_01v8", "ff_hot", 0.5, 2)
    print(f"droop at ff_hot: trough twin {twin:.2f} nA, crest twin {crest:.3f} nA, parking switches "
          f"{switches:.3f} nA at most; trough hold {(twin + switches) / HOLD_PF:.3f} mV/us against "
          f"{DROOP_LIMIT_MV_PER_US} mV/us ({limit_na:.1f} nA on {HOLD_PF} pF)")

    # catch-up from the parked level to in, which is past vref by the arming threshold
    for corner in CORNERS:
        slew = 2 * TAIL_UA * IBIAS_UA[corner] / HOLD_PF
        print(f"{corner}: catch-up slew {slew:.2f} V/us; {1e3 * (CREST_ARM - VREF):.0f} mV "
              f"in {1e3 * (CREST_ARM - VREF) / slew:.0f} ns")
    rows = np.genfromtxt(TABLES / "nfet_01v8_tt.csv", delimiter=",", names=True, skip_header=2)
    rows = rows[np.isclose(rows["l_um"], 8.0)]
    gm_id = float(np.interp(math.log(TAIL_UA / 2 / 4), np.log(rows["id_ua_per_um"]), rows["gm_id"]))
    print(f"crest pair nfet_01v8 W=4 L=8 at {TAIL_UA / 2} uA: gm/ID {gm_id:.1f}, gm {gm_id * TAIL_UA / 2:.1f} uS; "
          f"loop time constant C/(2 gm) {HOLD_PF * 1e-12 / (2 * gm_id * TAIL_UA / 2 * 1e-6) * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
