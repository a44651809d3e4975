import re
from pathlib import Path

import numpy as np
import pytest

from meas.__main__ import bias_replica_current, main
from meas.ngdata import DataError

ROOT = Path(__file__).resolve().parents[1]


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


# the replica's current and the cascode gates of the bias bench

def test_replica_current_through_sense_source(spice):
    figures = bias_replica_current(spice("replica_sense.sp"))
    assert figures["replica_ua"] == pytest.approx(375.0, rel=1e-4)
    assert figures["vcasc_v"] == pytest.approx(1.6, rel=1e-6)
    assert figures["vcascode_v"] == pytest.approx(1.2, rel=1e-6)


def test_replica_current_is_the_settled_end(tmp_path):
    # 375 uA with a start-up tail of 375 uA and 20 ns: the whole record's mean is near 394 uA, the last
    # fifth's within 0.01 uA of 375 uA
    time = np.linspace(0, 400e-9, 4001)
    current = 375e-6 * (1 + np.exp(-time / 20e-9))
    write(tmp_path / "replica.txt", ["time", "ireplica", "vcasc_v", "vcascode_v"],
          np.column_stack([time, current, np.full_like(time, 1.6), np.full_like(time, 1.2)]))
    figures = bias_replica_current(tmp_path)
    assert figures["replica_ua"] == pytest.approx(375.0, abs=0.01)


def test_replica_current_keeps_its_sign(tmp_path):
    time = np.linspace(0, 400e-9, 401)
    write(tmp_path / "replica.txt", ["time", "ireplica", "vcasc_v", "vcascode_v"],
          np.column_stack([time, np.full_like(time, -375e-6), np.full_like(time, 1.2), np.full_like(time, 1.6)]))
    figures = bias_replica_current(tmp_path)
    assert figures["replica_ua"] == pytest.approx(-375.0)
    assert figures["vcasc_v"] == pytest.approx(1.2)
    assert figures["vcascode_v"] == pytest.approx(1.6)


def test_replica_current_garbled_input_fails(tmp_path, capsys):
    assert main(["bias_replica_current", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    (tmp_path / "replica.txt").write_text("time ireplica vcasc_v\n0 1e-4 1.6\n1e-9 1e-4 1.6\n")
    with pytest.raises(DataError, match="no vector vcascode_v"):
        bias_replica_current(tmp_path)
    (tmp_path / "replica.txt").write_text("time ireplica vcasc_v vcascode_v\n0 1e-4 1.6 1.6\n1e-9 nan 1.6 1.6\n")
    with pytest.raises(DataError, match="not finite"):
        bias_replica_current(tmp_path)
    (tmp_path / "replica.txt").write_text("time ireplica vcasc_v vcascode_v\n0 1e-4 1.6 1.6\n")
    with pytest.raises(DataError, match="no data rows|too few points"):
        bias_replica_current(tmp_path)


# the extraction that the whole-circuit benches simulate (make layout)

def extracted():
    path = ROOT / "build" / "layout" / "bias.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make layout first")
    return path.read_text()


def test_extracted_bias_keeps_the_probed_nets():
    text = extracted()
    nets = set(re.findall(r"\S+", " ".join(line for line in text.splitlines() if line.startswith("X"))))
    for net in ("cascode_copy", "lna_copy", "pgate", "cascode_source", "cascode_gate", "step", "lna_source",
                "lna_gate", "lna_step", "reference_source", "copy_source", "diode_supply", "replica_supply",
                "bias_off", "lna_off"):
        assert net in nets, f"{net} is not a net of the extracted bias"


def test_extracted_bias_scales_mismatch_with_fingers():
    merged = [line for line in extracted().splitlines() if line.startswith("X") and " M=" in line]
    assert len(merged) >= 20
    for line in merged:
        fingers = re.search(r" M=(\d+)", line).group(1)
        assert f" mult={fingers}" in line, line
