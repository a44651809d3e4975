"""Figures of the sequencer's flow: violations, slack at each corner, and cells, area and leakage from the kit's Liberty."""

import math
import re
from collections import Counter
from pathlib import Path

from .ngdata import DataError, text

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Liberty power units in nW
POWER_UNITS = {"fW": 1e-6, "pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6, "W": 1e9}
# OpenSTA gives an unconstrained design an infinite slack
NO_PATH_NS = 1e6
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


def text_of(path):
    return text(path, "no such file; the flow did not write it")


def liberty_temperature(path):
    """nom_temperature of a Liberty file, from its header."""
    with open(path, errors="replace") as handle:
        head = handle.read(20000)
    found = re.search(rf"nom_temperature\s*:\s*({NUMBER})\s*;", head)
    if not found:
        raise DataError(f"{path}: no nom_temperature in the header")
    return float(found.group(1))


def liberty_cells(path):
    """{cell: (area in um2, cell_leakage_power in nW)} of a Liberty file."""
    text = text_of(path)
    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*(\d*)\s*([fpnum]?W)\s*"?\s*;', text)
    if not unit:
        raise DataError(f"{path}: no leakage_power_unit")
    scale = float(unit.group(1) or 1) * POWER_UNITS[unit.group(2)]
    parts = re.split(r'\n\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', text)
    cells = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        area = re.search(rf"^\s*area\s*:\s*({NUMBER})\s*;", body, re.M)
        leakage = re.search(rf"^\s*cell_leakage_power\s*:\s*({NUMBER})\s*;", body, re.M)
        if not area or not leakage:
            raise DataError(f"{path}: cell {name} has no area or no cell_leakage_power")
        cells[name] = (float(area.group(1)), float(leakage.group(1)) * scale)
    if not cells:
        raise DataError(f"{path}: no cells")
    return cells


def netlist_cells(path):
    """Counter of the cell masters instantiated in a flat gate-level Verilog netlist."""
    counts = Counter()
    modules = 0
    for line in text_of(path).splitlines():
        found = re.match(r"\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$\[\].]*)\s*\(", line)
        if line.strip().startswith("module "):
            modules += 1
        elif found and found.group(1) not in KEYWORDS:
            counts[found.group(1)] += 1
    if modules != 1:
        raise DataError(f"{path}: {modules} modules, the routed netlist is flat with one")
    if not counts:
        raise DataError(f"{path}: no cell instances")
    return counts


def leakage(counts, libraries):
    """Leakage of the netlist at the hottest of the Liberty files, the largest where several are equally hot.

    Gives (library, temperature, total nW, {library: total nW} of the hottest). Every cell must be in each Liberty.
    """
    if not libraries:
        raise DataError("no Liberty files for the leakage")
    temperatures = {Path(library): liberty_temperature(library) for library in libraries}
    hottest = max(temperatures.values())
    totals = {}
    for library, temperature in sorted(temperatures.items()):
        if temperature != hottest:
            continue
        cells = liberty_cells(library)
        if missing := sorted(set(counts) - set(cells)):
            raise DataError(f"{library}: no cell {', '.join(missing)}")
        totals[library] = sum(count * cells[name][1] for name, count in counts.items())
    library = max(totals, key=totals.get)
    return library, hottest, totals[library], totals


def area(counts, library):
    """Cell count and area (um2) of the netlist from one Liberty file."""
    cells = liberty_cells(library)
    if missing := sorted(set(counts) - set(cells)):
        raise DataError(f"{library}: no cell {', '.join(missing)}")
    return sum(counts.values()), sum(count * cells[name][0] for name, count in counts.items())


def corner_timing(path):
    """(corner, library, setup ns, hold ns, electrical violations) from the figures the timing script wrote."""
    lines = dict(line.split(None, 1) for line in text_of(path).splitlines() if line.strip())
    if missing := [key for key in ("corner", "setup", "hold", "electrical") if key not in lines]:
        raise DataError(f"{path}: no {', '.join(missing)} line")
    corner = lines["corner"].split()
    if len(corner) != 2:
        raise DataError(f"{path}: the corner line is not a name and a library")
    try:
        setup, hold, electrical = float(lines["setup"]), float(lines["hold"]), int(lines["electrical"])
    except ValueError:
        raise DataError(f"{path}: a figure is not a number") from None
    for name, value in (("setup", setup), ("hold", hold)):
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise DataError(f"{path}: {name} slack {value} ns, so no path was constrained")
    return corner[0], corner[1], setup, hold, electrical


def worst_timing(paths):
    """{corner: (library, setup, hold, electrical)} and the worst setup and hold slack over the corners."""
    if not paths:
        raise DataError("no corner was timed")
    corners = {}
    for path in paths:
        corner, library, setup, hold, electrical = corner_timing(path)
        if corner in corners:
            raise DataError(f"{path}: corner {corner} timed twice")
        corners[corner] = (library, setup, hold, electrical)
    return corners, min(value[1] for value in corners.values()), min(value[2] for value in corners.values())


def last_count(text, pattern, path, what):
    found = re.findall(pattern, text)
    if not found:
        raise DataError(f"{path}: no {what} count")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Detailed router DRC violations (its last count and its report's markers, the larger) and nets that break the antenna rule."""
    text = text_of(route_log)
    counted = last_count(text, r"DRT-0199\]\s+Number of violations = (\d+)", route_log, "detailed route violation")
    antenna = last_count(text, r"ANT-0002\] Found (\d+) net violations", route_log, "antenna net violation")
    markers = len(re.findall(r"violation type", text_of(drc_report)))
    return max(counted, markers), antenna


def klayout_violations(count_file):
    text = text_of(count_file).strip()
    if not re.fullmatch(r"\d+", text):
        raise DataError(f"{count_file}: not a count ({text[:40]!r})")
    return int(text)
