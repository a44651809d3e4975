"""Junction and terminal voltages of every transistor and well diode of the macro in large-signal records."""

import re
from pathlib import Path

import numpy as np

from . import rf
from .ngdata import DataError

# kit device classes and their ratings (V): gate to source, drain and body, and drain to source
THICK = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}
THIN = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p", "pfet_01v8_hvt": "p"}
THICK_GATE_V, THICK_DRAIN_V, THIN_V = 5.5, 10.5, 1.98
# well diodes, anode first
WELLS = {"diode_pw2dn", "diode_ps2dn"}

LISTED = re.compile(r"^\s*\d+\s*:\s*([md])\.(\S+)\s+(.*)$")
# ngspice warns on stderr of each listing line it cuts, and a run's log can hold that warning in the middle of a
# buffered stdout line
CUT_WARNING = "Warning: output of command 'listing' will be truncated\n"


def read_raw(path):
    """{vector: array} of a real binary raw file that ngspice's write made."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file; the deck did not write it")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = {key: re.search(rf"^{key}:\s*(.+)$", header, re.MULTILINE) for key in ("Flags", "No. Variables", "No. Points")}
    if None in fields.values():
        raise DataError(f"{path}: the header lacks {', '.join(key for key, found in fields.items() if found is None)}")
    if fields["Flags"].group(1).strip() != "real":
        raise DataError(f"{path}: the record is not real")
    count, points = int(fields["No. Variables"].group(1)), int(fields["No. Points"].group(1))
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+", header.split("Variables:", 1)[-1], re.MULTILINE)
    if len(names) != count or [int(index) for index, _ in names] != list(range(count)):
        raise DataError(f"{path}: the header lists {len(names)} vectors, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise DataError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")
    return {name.lower(): table[:, index] for index, (_, name) in enumerate(names)}


def devices(listing, macro):
    """[(name, class, nodes)] of the transistors and diodes under the macro's instance, from `listing expand`.

    A transistor's nodes are drain, gate, source and body; a diode's anode and cathode. A device of a class
    without a rating here can't be judged, so it is an error.
    """
    found = []
    for line in listing.replace(CUT_WARNING, "").splitlines():
        match = LISTED.match(line)
        if match is None:
            continue
        kind, name, rest = match.groups()
        if not name.startswith(f"{macro}."):
            continue
        kit = name.rsplit(".", 1)[-1]
        kind_class = kit.split("sky130_fd_pr__", 1)[-1].replace("model__parasitic__", "")
        count = 4 if kind == "m" else 2
        nodes = rest.split()[:count]
        if kind_class not in (WELLS if kind == "d" else THICK | THIN) or len(nodes) < count:
            raise DataError(f"device {name} of class {kind_class} has no rating here")
        found.append((name, kind_class, nodes))
    if not any(kind_class in THICK | THIN for _, kind_class, _ in found):
        raise DataError(f"the listing holds no transistor under {macro}")
    return found


def voltage(record, node):
    if node == "0":
        return np.zeros_like(record["time"])
    key = f"v({node})"
    if key not in record:
        raise DataError(f"the record lacks {key}")
    return record[key]


def device_peaks(record, kind_class, nodes):
    """{figure: peak} of one device over the record: forward junction voltage, and the terminal voltages
    against its rating class (thick gate, thick drain, or thin: any two terminals)."""
    v = [voltage(record, node) for node in nodes]
    if kind_class in WELLS:
        return {"junction": np.max(v[0] - v[1])}
    drain, gate, source, body = v
    polarity = (THICK | THIN)[kind_class]
    forward = np.maximum(body - drain, body - source) if polarity == "n" else np.maximum(drain - body, source - body)
    gate_peak = np.max(np.abs(np.concatenate((gate - source, gate - drain, gate - body))))
    drain_peak = np.max(np.abs(drain - source))
    if kind_class in THICK:
        return {"junction": np.max(forward), "thick_gate": gate_peak, "thick_drain": drain_peak}
    # a 1.8 V device is rated for 1.98 V between any two of its terminals, its body included
    body_peak = np.max(np.abs(np.concatenate((drain - body, source - body))))
    return {"junction": np.max(forward), "thin": max(gate_peak, drain_peak, body_peak)}


def worst(record, found):
    """{figure: (peak, device)} over every device of the record."""
    result = {}
    for name, kind_class, nodes in found:
        for figure, peak in device_peaks(record, kind_class, nodes).items():
            if figure not in result or peak > result[figure][0]:
                result[figure] = (peak, name)
    return result


def ranked(record, found, figure="junction", count=4):
    """[(peak, device)] of the devices with the highest peaks of one figure, highest first."""
    peaks = [(device_peaks(record, kind_class, nodes), name) for name, kind_class, nodes in found]
    return sorted(((values[figure], name) for values, name in peaks if figure in values), reverse=True)[:count]


def drivers(found):
    """{output node: supply node} of the gate drivers: the drain and n-well of each one's output pfet, the
    thick pfet of a driver instance (xdrive...) whose drain is a net outside that instance.

    The pfet is found by its nets rather than by its name, which an extracted driver renumbers."""
    outputs = {}
    for name, kind_class, nodes in found:
        instance = re.match(r"(.*\.xdrive\w*)\.", name)
        if kind_class == "pfet_g5v0d10v5" and instance and not nodes[0].startswith(instance.group(1) + "."):
            outputs[nodes[0]] = nodes[3]
    if not outputs:
        raise DataError("the listing holds no gate driver output")
    return outputs


def window(record, start, stop):
    keep = (record["time"] >= start) & (record["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise DataError("a half of the record holds fewer than two points")
    return {name: values[keep] for name, values in record.items()}


def summary(record, found, outputs, gate):
    """{figure: (peak, where)} of one record."""
    peaks = worst(record, found)
    excess = max(np.max(np.maximum(voltage(record, out) - voltage(record, supply), -voltage(record, out)))
                 for out, supply in outputs.items())
    return {"junction_forward_v": peaks["junction"], "thick_gate_v": peaks["thick_gate"],
            "thick_drain_v": peaks["thick_drain"], "thin_v": peaks["thin"],
            "driver_excess_v": (excess, "a gate driver output"),
            "lna_gate_peak_v": (np.max(np.abs(voltage(record, gate))), gate)}


def case_figures(record, found, outputs, gate):
    """Figures of one case over its whole record, and the most that any moved between the record's halves."""
    time = record["time"]
    middle = 0.5 * (time[0] + time[-1])
    figures = summary(record, found, outputs, gate)
    first, second = (summary(window(record, start, stop), found, outputs, gate)
                     for start, stop in ((time[0], middle), (middle, time[-1])))
    return figures, max(abs(second[name][0] - first[name][0]) for name in figures)


def available_dbm(record):
    """Available power of the 50 ohm source behind the node named source, from its EMF's tone."""
    emf = rf.tone(record["time"], voltage(record, "source"))
    return 10 * np.log10(emf ** 2 / (8 * rf.Z0) / 1e-3)


def load_reflection(record, current):
    """Impedance at the board and its reflection against 50 ohm, from the board voltage and the load current."""
    impedance = (rf.phasor(record["time"], voltage(record, "board"))
                 / rf.phasor(record["time"], record[f"i({current})"]))
    return impedance, (impedance - rf.Z0) / (impedance + rf.Z0)


def cases(folder, pattern):
    """[(record, listing log)] of a command bench's cases, case_N.raw beside case_N.log, in the order of N."""
    records = sorted(Path(folder).glob(pattern), key=lambda path: int(re.findall(r"\d+", path.stem)[-1]))
    if not records:
        raise DataError(f"{folder}: no record {pattern}")
    return [(path, path.with_suffix(".log")) for path in records]


def stress(records, macro="xfe", gate="xfe.xlna.gate", load=None):
    """Worst figures over the cases, each a record and the log that holds its deck's `listing expand`.

    Prints one line a case and the device at each of its figures, and returns the worst of each figure over
    the cases, with drift_v, the most that any figure moved between the two halves of a record, which shows
    how settled the records are.
    """
    result, drift = {}, 0.0
    for path, log in records:
        if not log.is_file():
            raise DataError(f"{log}: no such file")
        found = devices(log.read_text(errors="replace"), macro)
        record = read_raw(path)
        figures, case_drift = case_figures(record, found, drivers(found), gate)
        drift = max(drift, case_drift)
        where = f"{available_dbm(record):.1f} dBm available" if "v(source)" in record else "no RF input"
        if load is not None:
            impedance, reflection = load_reflection(record, load)
            where += (f", load {impedance.real:.1f}{impedance.imag:+.1f}j ohm at the board, reflection "
                      f"{abs(reflection):.2f} at {np.degrees(np.angle(reflection)) % 360:.0f} deg")
        print(f"{path.stem}: {where}")
        for name, (value, device) in figures.items():
            print(f"  {name} {value:.3f} at {device}")
            result[name] = max(value, result.get(name, value))
        print("  most forward: " + ", ".join(f"{device} {value:.3f}" for value, device in ranked(record, found)))
    result["drift_v"] = drift
    return result
