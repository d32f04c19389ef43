#!/usr/bin/env python3
"""Run sar_cal through the stock OpenROAD flow (sky130hd) and print its sign-off figures."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "logic" / "flow"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def parse_timing(text):
    return {
        "corner": single(r"^corner (\S+)$", text, "timing"),
        "setup": float(single(rf"^worst slack max {NUMBER}$", text, "timing")),
        "hold": float(single(rf"^worst slack min {NUMBER}$", text, "timing")),
        "slew": int(single(r"^max slew violation count (\d+)$", text, "timing")),
        "capacitance": int(single(r"^max cap violation count (\d+)$", text, "timing")),
    }


def parse_drc(text):
    # detailed_route writes an empty file when the layout is clean
    count = 0
    expect = "type"
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if expect == "type" and line.startswith("violation type:"):
            count += 1
            expect = "srcs"
        elif expect == "srcs" and line.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.match(r"bbox = \(.*\) on Layer \S+$", line):
            expect = "type"
        else:
            raise FlowError(f"DRC report: unexpected line {line!r}")
    if expect != "type":
        raise FlowError("DRC report: last violation is cut short")
    return count


def parse_layout(text):
    return {
        "antenna": int(single(r"Found (\d+) net violations\.$", text, "layout")),
        "unrouted": int(single(r"^unrouted net count (\d+)$", text, "layout")),
        "cells": int(single(r"^cell count (\d+)$", text, "layout")),
        "cell_area": float(single(rf"^cell area {NUMBER}$", text, "layout")),
        "die_area": float(single(rf"^die area {NUMBER}$", text, "layout")),
    }


def summarise(timing_texts, drc_text, layout_text):
    corners = [parse_timing(text) for text in timing_texts]
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise FlowError(f"timing reports cover corners {names}, not {sorted(CORNERS)}")
    layout = parse_layout(layout_text)
    drc = parse_drc(drc_text)
    figures = {}
    for corner in corners:
        figures[f"setup_slack_{corner['corner']}_ns"] = corner["setup"]
        figures[f"hold_slack_{corner['corner']}_ns"] = corner["hold"]
    figures["setup_slack_ns"] = min(corner["setup"] for corner in corners)
    figures["hold_slack_ns"] = min(corner["hold"] for corner in corners)
    figures["drc_violations"] = drc
    figures["antenna_violations"] = layout["antenna"]
    figures["unrouted_nets"] = layout["unrouted"]
    figures["slew_violations"] = sum(corner["slew"] for corner in corners)
    figures["capacitance_violations"] = sum(corner["capacitance"] for corner in corners)
    figures["violations"] = (drc + layout["antenna"] + layout["unrouted"]
                             + figures["slew_violations"] + figures["capacitance_violations"])
    figures["cells"] = layout["cells"]
    figures["cell_area_um2"] = layout["cell_area"]
    figures["die_area_um2"] = layout["die_area"]
    return figures


def check_tools():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    for need in ("Makefile", "platforms/sky130hd"):
        if not (Path(home) / need).exists():
            raise FlowError(f"{home}/{need} is missing")
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    libraries = {}
    for corner, name in CORNERS.items():
        path = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY / name
        if not path.is_file():
            raise FlowError(f"Liberty {path} is missing")
        libraries[corner] = path
    return Path(home), libraries


def run(command, log, **extra):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **extra)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), log {log}:\n" + "\n".join(tail))


def flow(work):
    home, libraries = check_tools()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    started = time.monotonic()
    run(["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "finish"], work / "flow.log")

    results = work / "results/sky130hd/sar_cal/base"
    reports = work / "reports/sky130hd/sar_cal/base"
    environment = dict(os.environ, SAR_CAL_ODB=str(results / "6_final.odb"),
                       SAR_CAL_SPEF=str(results / "6_final.spef"),
                       SAR_CAL_SDC=str(FLOW / "sar_cal.sdc"))
    for corner, library in libraries.items():
        run(["openroad", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")],
            work / f"timing_{corner}.rpt",
            env=dict(environment, SAR_CAL_CORNER=corner, SAR_CAL_LIB=str(library)))
    run(["openroad", "-no_splash", "-exit", "-threads", "1", str(FLOW / "layout.tcl")],
        work / "layout.rpt", env=environment)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = time.monotonic() - started
    figures = summarise([read_report(work / f"timing_{corner}.rpt") for corner in CORNERS],
                        read_report(reports / "5_route_drc.rpt"),
                        read_report(work / "layout.rpt"))
    return figures, seconds, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR/flow or build/flow)")
    arguments = parser.parse_args()
    work = arguments.work
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "flow" if base else ROOT / "build" / "flow"
    try:
        figures, seconds, cpu = flow(work.resolve())
    except FlowError as error:
        print(f"logic/flow.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {round(value, 4)}")
    print(f"flow time: {seconds:.0f} s wall, {cpu:.0f} s CPU, in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
