"""Run folders of a sign-off run, as the datasheet's plots find them."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402


def run_folder(spec, bench, corner, gain_sel):
    """The one run folder of bench at corner and gain_sel (named 1 or 1.0)."""
    if not (spec / bench).is_dir():
        raise parameters.ParameterError(f"{spec / bench} is missing")
    pattern = re.compile(rf"^{re.escape(corner)}_gain_sel_{gain_sel}(\.0)?$")
    found = [path for path in sorted((spec / bench).glob("*")) if path.is_dir() and pattern.match(path.name)]
    if len(found) != 1:
        raise parameters.ParameterError(
            f"{spec / bench} holds {len(found)} run folders for {corner}, gain_sel {gain_sel}")
    return found[0]


def cells_text(folder):
    """The cells file that signoff wrote into the run folder."""
    path = folder / "cells.spice"
    if not path.exists():
        raise parameters.ParameterError(f"{path} is missing")
    return path.read_text()


def core_netlist(folder):
    """How the run's netlist holds the core."""
    text = cells_text(folder)
    if re.search(r"^\* core, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\.subckt core\b", text, re.MULTILINE | re.IGNORECASE):
        return "core from its schematic"
    raise parameters.ParameterError(f"{folder / 'cells.spice'} holds no core")


def drawn_blocks(folder):
    """The blocks that the run simulated from their extraction, as a caption reads them."""
    drawn = re.findall(r"^\* (\w+), extracted", cells_text(folder), re.MULTILINE)
    if not drawn:
        return "every block from its schematic"
    named = drawn[0] if len(drawn) == 1 else f"{', '.join(drawn[:-1])} and {drawn[-1]}"
    return f"{named} extracted"
