import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))
import power  # noqa: E402

LIBERTY = (Path(__file__).parent / "cases" / "liberty_small.lib").read_text()


def test_cell_figures_of_a_known_cell():
    cells = power.read_cells(LIBERTY, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"})
    leakage, clock, output, capacitance = power.cell_figures(cells["sky130_fd_sc_hd__inv_1"])
    # the largest state, not the average of 3.5 nW
    assert leakage == 5.0
    assert clock == 0.0 and capacitance == {"A": 0.002}
    # only the 0.01 ns, 1 fF corner lies within the limits; the fall table's 0.03 pJ is the larger
    assert output == pytest.approx(0.03)
    leakage, clock, _, capacitance = power.cell_figures(cells["sky130_fd_sc_hd__dfrtp_1"])
    # both clock edges at their largest entries: 0.05 + 0.07 pJ
    assert leakage == 30.0 and clock == pytest.approx(0.12) and capacitance == {"CLK": 0.004}


def test_table_limits_pick_the_largest_entry_in_both_orders():
    table = ("rise_power", ["t"], [("index_1", ["0.01, 0.5"]), ("index_2", ["0.001, 0.1"]),
                                   ("values", ["0.9, 0.1", "0.2, 0.3"])])
    assert power.table_max(table, 1.0, 1.0) == 0.9
    swapped = ("rise_power", ["t"], [("index_1", ["0.01, 0.5"]), ("index_2", ["0.001, 0.1"]),
                                     ("values", ["0.1, 0.9", "0.3, 0.2"])])
    assert power.table_max(swapped, 1.0, 1.0) == 0.9
    assert power.table_max(swapped, 0.1, 0.01) == 0.1


def test_leakage_scale_between_two_files():
    cold = LIBERTY.replace("cell_leakage_power : 30.0", "cell_leakage_power : 0.03")
    cold = cold.replace("cell_leakage_power : 3.5", "cell_leakage_power : 0.0035")
    cold = cold.replace("value : 2.0", "value : 0.002").replace("value : 5.0", "value : 0.005")
    module = {"cells": {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {}},
                        "b": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {}}}}
    original = power.CLOCK_BUFFER
    power.CLOCK_BUFFER = "sky130_fd_sc_hd__inv_1"
    try:
        scale = power.leakage_scale(module, LIBERTY, cold)
    finally:
        power.CLOCK_BUFFER = original
    # the clock buffer taken as an inverter; a thousandfold from -40 C to 100 C: exp(-ln(1000) * (1/353.15 - 1/373.15) / (1/233.15 - 1/373.15))
    assert scale == pytest.approx(0.5213, abs=1e-3)


def test_garbled_or_missing_liberty_fails():
    with pytest.raises(power.PowerError):
        power.read_cells(LIBERTY, {"sky130_fd_sc_hd__nand2_1"})
    with pytest.raises(power.PowerError):
        power.read_cells(LIBERTY.replace("    }\n}\n", ""), {"sky130_fd_sc_hd__dfrtp_1"})
    short = power.read_cells(LIBERTY.replace('values("0.02, 0.05")', 'values("0.02")'), {"sky130_fd_sc_hd__dfrtp_1"})
    with pytest.raises(power.PowerError):
        power.cell_figures(short["sky130_fd_sc_hd__dfrtp_1"])
