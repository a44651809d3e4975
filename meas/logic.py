"""The routed sequencer's transistors: its cells from the flow's CDL and their devices from the kit's cell SPICE."""

import re
from collections import Counter

from .ngdata import DataError, text

# Suffixes of the kit's cell netlists, which the kit's models read in um after their scale of 1e-6, so that
# 650000u is 0.65 um
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__special_nfet_01v8": "n",
           "sky130_fd_pr__pfet_01v8_hvt": "p", "sky130_fd_pr__special_pfet_01v8_hvt": "p",
           "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
# The cells' CDL draws 0.265 um of diffusion beyond each gate and 0.28 um between two gates. The bound gives
# every transistor a whole 0.28 um on both sides, shared diffusion counted twice, and each side a field edge
# along its whole width besides its two ends (the gate's own edge is the channel's, as in BSIM's PS).
EXTENT_UM = 0.28


def cdl_cells(path):
    """Counter of the cell masters in the top subcircuit of the flow's CDL netlist."""
    netlist = text(path).replace("\n+", " ")
    tops = re.findall(r"^\.SUBCKT\s+(\S+)", netlist, re.M | re.I)
    if len(tops) != 1:
        raise DataError(f"{path}: {len(tops)} subcircuits, the routed netlist is flat with one")
    counts = Counter(line.split()[-1] for line in netlist.splitlines() if re.match(r"X\S*\s", line))
    if not counts:
        raise DataError(f"{path}: no cell instances")
    return counts


def number(value, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([mun]?)", value, re.I)
    if not found:
        raise DataError(f"{where}: {value!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def kit_transistors(path, cells):
    """{cell: [(polarity, width um)]} of the named cells in the kit's cell SPICE."""
    netlist = text(path).replace("\n+", " ")
    found = {}
    for name, body in re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S | re.I):
        if name not in cells:
            continue
        devices = []
        for line in body.splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "Xx":
                continue
            model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
            # poly resistors stand on field oxide, with no junction
            if model is not None and model.startswith("sky130_fd_pr__res_"):
                continue
            if model not in DEVICES:
                raise DataError(f"{path}: {name} holds a device of model {model}, which the bound does not know")
            width = re.search(r"\bw=(\S+)", line)
            if width is None:
                raise DataError(f"{path}: a transistor of {name} has no width")
            devices.append((DEVICES[model], number(width.group(1), name)))
        found[name] = devices
    if missing := sorted(set(cells) - set(found)):
        raise DataError(f"{path}: no cell {', '.join(missing)}")
    return found


def diffusion(counts, transistors):
    """{polarity: (area um2, perimeter um)} of every transistor's drain and source in the netlist, each
    EXTENT_UM long beside its gate, as an upper bound of the junctions that the kit's cell netlists leave out."""
    total = {"n": [0.0, 0.0], "p": [0.0, 0.0]}
    for cell, count in counts.items():
        for polarity, width in transistors[cell]:
            total[polarity][0] += count * 2 * width * EXTENT_UM
            total[polarity][1] += count * 2 * (width + 2 * EXTENT_UM)
    return {polarity: tuple(values) for polarity, values in total.items()}


def main(argv):
    """python3 -m meas.logic CDL KIT_SPICE: the bound's diffusion totals as ngspice parameters."""
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m meas.logic CDL KIT_SPICE")
    counts = cdl_cells(argv[0])
    totals = diffusion(counts, kit_transistors(argv[1], counts))
    for polarity, (area, perimeter) in totals.items():
        print(f".param {polarity}_area={area:.6g} {polarity}_perim={perimeter:.6g}")


if __name__ == "__main__":
    import sys

    try:
        main(sys.argv[1:])
    except DataError as error:
        raise SystemExit(f"meas.logic: {error}") from None
