#!/usr/bin/env python3
"""Bound the calibration logic's supply current from the kit's Liberty at ff, 100 C, 1.95 V, for the
supply bench, where sar_cal runs through d_cosim and draws nothing, and scale its leakage to 80 C.

usage: power.py OUT.inc

sar_cal is synthesised onto sky130_fd_sc_hd with Yosys. In sleep its registers hold and only the clock
runs, so the sleep bound is the largest leakage of every cell in any state, the clock pins' internal
energy of every flip-flop on both edges, and the clock net's charge, at 250 kHz. The active bound adds,
for every cell, one output transition each clock with its largest internal energy up to 0.28 ns of input
slew and 11 fF of load, and the charge of every net it drives. The clock tree is taken as one
clkbuf_4.

The kit has no ff Liberty at the sleep row's 80 C. The leakage is scaled from 100 C to 80 C with
ln(I) = a - b/T fitted through this netlist's summed leakage in the ff files at -40 C and 100 C, both at
1.95 V; the clock energy is kept at its 100 C value. OUT.inc gets .param lines for the supply bench."""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = KIT / "sky130_fd_sc_hd__ff_100C_1v95.lib"
COLD = KIT / "sky130_fd_sc_hd__ff_n40C_1v95.lib"
HOT_K, COLD_K, SLEEP_K = 373.15, 233.15, 353.15
SYNTHESIS = KIT / "sky130_fd_sc_hd__tt_025C_1v80.lib"
VOLTAGE = 1.95
CLOCK_HZ = 250e3
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
WIRE_PF = 0.001
MAX_SLEW_NS = 0.29
MAX_LOAD_PF = 0.0112

SCRIPT = """read_slang {source}
synth -top sar_cal -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
write_json {json}
"""


class PowerError(Exception):
    pass


# liberty

TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|[{}();:,]|[^\s{}();:,"]+')


def parse_group(tokens, index):
    """the statements of one group from tokens[index] up to its closing brace: (name, args, body) for a
    group, (name, value) for an attribute"""
    items = []
    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            return items, index + 1
        if token == "\\":
            index += 1
            continue
        name = token
        index += 1
        if index < len(tokens) and tokens[index] == ":":
            value = tokens[index + 1]
            index += 2
            if index < len(tokens) and tokens[index] == ";":
                index += 1
            items.append((name, value.strip('"')))
        elif index < len(tokens) and tokens[index] == "(":
            close = tokens.index(")", index)
            args = [token.strip('"') for token in tokens[index + 1:close] if token not in (",", "\\")]
            index = close + 1
            if index < len(tokens) and tokens[index] == "{":
                body, index = parse_group(tokens, index + 1)
                items.append((name, args, body))
            else:
                if index < len(tokens) and tokens[index] == ";":
                    index += 1
                items.append((name, args))
        else:
            raise PowerError(f"unexpected token {name!r} in the Liberty")
    raise PowerError("the Liberty ends inside a group")


def read_cells(text, names):
    """{cell: body} for the named cells"""
    cells = {}
    for name in names:
        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise PowerError(f"cell {name} is not in the Liberty")
        brace = text.index("{", start)
        tokens = TOKEN.findall(text[brace + 1:text.find("\n    cell (", brace) if text.find("\n    cell (", brace) > 0
                                    else len(text)])
        body, _ = parse_group(tokens, 0)
        cells[name] = body
    return cells


def groups(body, name):
    return [item for item in body if len(item) == 3 and item[0] == name]


def attribute(body, name):
    found = [item[1] for item in body if len(item) == 2 and item[0] == name and isinstance(item[1], str)]
    if len(found) != 1:
        raise PowerError(f"expected one {name}, found {len(found)}")
    return float(found[0])


def numbers(item):
    return [float(value) for text in item[1] for value in text.split(",") if value.strip()]


def table_max(table, slew_limit, load_limit):
    """largest value of a one- or two-index power table within the slew and load limits"""
    entries = {item[0]: item for item in table[2] if len(item) == 2}
    if "values" not in entries:
        raise PowerError("a power table has no values")
    if "index_1" not in entries:
        values = numbers(entries["values"])
        if len(values) != 1:
            raise PowerError("a scalar power table holds more than one value")
        return values[0]
    slews = numbers(entries["index_1"])
    loads = numbers(entries["index_2"]) if "index_2" in entries else [0.0]
    values = numbers(entries["values"])
    if len(values) != len(slews) * len(loads):
        raise PowerError("a power table's values do not match its indices")
    kept = [values[i * len(loads) + j] for i, slew in enumerate(slews) for j, load in enumerate(loads)
            if slew <= slew_limit and load <= load_limit]
    if not kept:
        raise PowerError("a power table has no entry within the limits")
    return max(kept)


def cell_figures(body):
    """largest leakage (nW), clock pin energy over both edges (pJ), largest output transition energy (pJ)
    and input pin capacitances (pF)"""
    leakage = max([attribute(group[2], "value") for group in groups(body, "leakage_power")] +
                  [attribute(body, "cell_leakage_power")])
    clock_energy, output_energy, capacitance = 0.0, 0.0, {}
    for pin in groups(body, "pin"):
        pin_body = pin[2]
        direction = [item[1] for item in pin_body if len(item) == 2 and item[0] == "direction"]
        if direction == ["input"]:
            capacitance[pin[1][0]] = attribute(pin_body, "capacitance")
            if any(item[:2] == ("clock", "true") for item in pin_body if len(item) == 2):
                for power in groups(pin_body, "internal_power"):
                    clock_energy += sum(table_max(table, 2.0, 1.0) for table in power[2]
                                        if len(table) == 3 and table[0] in ("rise_power", "fall_power"))
        elif direction == ["output"]:
            for power in groups(pin_body, "internal_power"):
                for table in power[2]:
                    if len(table) == 3 and table[0] in ("rise_power", "fall_power"):
                        output_energy = max(output_energy, table_max(table, MAX_SLEW_NS, MAX_LOAD_PF))
    return leakage, clock_energy, output_energy, capacitance


# netlist

def synthesise(work):
    json_path = Path(work) / "sar_cal.json"
    script = Path(work) / "synth.ys"
    script.write_text(SCRIPT.format(source=ROOT / "logic/sar_cal.sv", liberty=SYNTHESIS, json=json_path))
    result = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0 or not json_path.exists():
        raise PowerError(f"yosys failed:\n{result.stdout}{result.stderr}")
    modules = json.loads(json_path.read_text()).get("modules", {})
    if len(modules) != 1:
        raise PowerError(f"expected one module, found {len(modules)}")
    return next(iter(modules.values()))


def instances_of(module):
    return [(cell["type"], cell["connections"]) for cell in module["cells"].values()] + [(CLOCK_BUFFER, {})]


def leakage_scale(module, hot_text, cold_text):
    """the leakage at 80 C over that at 100 C, from the Arrhenius fit through the -40 C and 100 C files"""
    kinds = [kind for kind, _ in instances_of(module)]
    hot_cells, cold_cells = read_cells(hot_text, set(kinds)), read_cells(cold_text, set(kinds))
    hot = sum(cell_figures(hot_cells[kind])[0] for kind in kinds)
    cold = sum(cell_figures(cold_cells[kind])[0] for kind in kinds)
    if not 0 < cold < hot:
        raise PowerError(f"leakage of {cold} nW at -40 C against {hot} nW at 100 C gives no fit")
    slope = math.log(hot / cold) / (1 / COLD_K - 1 / HOT_K)
    return math.exp(-slope * (1 / SLEEP_K - 1 / HOT_K))


def bound(module, liberty_text):
    """sleep and active bounds in uA at 100 C, with the counts behind them"""
    instances = instances_of(module)
    figures = {kind: cell_figures(body) for kind, body in read_cells(liberty_text, {kind for kind, _ in instances}).items()}

    clock_bits = set(module["ports"]["clk"]["bits"])
    leakage_nw = sum(figures[kind][0] for kind, _ in instances)
    clock_pj = sum(figures[kind][1] for kind, _ in instances)
    clock_pf = WIRE_PF
    load_pf = {}
    for kind, connections in instances:
        for pin, bits in connections.items():
            if pin in figures[kind][3]:
                for bit in bits:
                    if bit in clock_bits:
                        clock_pf += figures[kind][3][pin]
                    else:
                        load_pf[str(bit)] = load_pf.get(str(bit), WIRE_PF) + figures[kind][3][pin]
    clock_pj += clock_pf * VOLTAGE ** 2 + figures[CLOCK_BUFFER][2]
    data_pj = sum(figures[kind][2] for kind, _ in instances if kind != CLOCK_BUFFER)
    data_pj += sum(load_pf.values()) * VOLTAGE ** 2

    sleep_ua = (leakage_nw * 1e-9 + clock_pj * 1e-12 * CLOCK_HZ) / VOLTAGE * 1e6
    active_ua = sleep_ua + data_pj * 1e-12 * CLOCK_HZ / VOLTAGE * 1e6
    return {"cells": len(instances), "leakage_ua": leakage_nw * 1e-3 / VOLTAGE,
            "clock_ua": clock_pj * 1e-12 * CLOCK_HZ / VOLTAGE * 1e6, "sleep_ua": sleep_ua, "active_ua": active_ua}


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    out = Path(sys.argv[1])
    try:
        with tempfile.TemporaryDirectory() as work:
            module = synthesise(work)
        figures = bound(module, LIBERTY.read_text())
        scale = leakage_scale(module, LIBERTY.read_text(), COLD.read_text())
    except (PowerError, OSError) as error:
        sys.exit(f"power.py: {error}")
    sleep_80c = figures["leakage_ua"] * scale + figures["clock_ua"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(
        "* sar_cal's supply current from the kit's Liberty at ff, 1.95 V, written by logic/power.py\n"
        f"* {figures['cells']} cells; at 100 C leakage {figures['leakage_ua']:.4f} uA, clock "
        f"{figures['clock_ua']:.4f} uA; leakage at 80 C {scale:.3f} of that at 100 C\n"
        f".param logic_sleep_ua={sleep_80c:.4f} logic_sleep_100c_ua={figures['sleep_ua']:.4f} "
        f"logic_active_ua={figures['active_ua']:.4f}\n")
    print(f"power.py: {figures['cells']} cells; sleep {sleep_80c:.3f} uA at 80 C, {figures['sleep_ua']:.3f} uA "
          f"at 100 C; active {figures['active_ua']:.3f} uA")


if __name__ == "__main__":
    main()
