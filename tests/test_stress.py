import subprocess

import numpy as np
import pytest

from meas import rf, stress
from meas.ngdata import DataError
from test_kit_cases import kit_case


def run_case(tmp_path):
    deck = kit_case(tmp_path, "stress_devices.sp")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout)
    return tmp_path


# known terminal voltages of kit devices, through ngspice's listing and raw file

def test_stress_figures_of_known_voltages(tmp_path):
    folder = run_case(tmp_path)
    found = stress.devices((folder / "run.log").read_text(), "xfe")
    assert {kind for _, kind, _ in found} == {"nfet_g5v0d10v5", "nfet_01v8", "pfet_g5v0d10v5", "diode_pw2dn"}
    record = stress.read_raw(folder / "stress.raw")
    figures, _ = stress.case_figures(record, found, stress.drivers(found), "thin_gate")
    want = {"junction_forward_v": 0.4, "thick_gate_v": 5.5, "thick_drain_v": 2.0, "thin_v": 1.8,
            "driver_excess_v": 0.2, "lna_gate_peak_v": 1.8}
    for name, value in want.items():
        assert figures[name][0] == pytest.approx(value, abs=0.01), name
    assert figures["junction_forward_v"][1].startswith("xfe.xthin.")
    assert figures["thick_gate_v"][1].startswith("xfe.xthick.")


def test_stress_prints_worst_over_cases(tmp_path, capsys):
    folder = run_case(tmp_path)
    figures = stress.stress([(folder / "stress.raw", folder / "run.log")], macro="xfe", gate="thin_gate")
    assert figures["junction_forward_v"] == pytest.approx(0.4, abs=0.01)
    assert figures["drift_v"] < 0.01
    printed = capsys.readouterr().out
    assert "stress: 20.0 dBm available" in printed
    assert "junction_forward_v 0.40" in printed


# picking the worst device, in both orders

def record_of(**nodes):
    time = np.linspace(0, 1e-9, 50)
    return {"time": time, **{f"v({name})": np.full_like(time, value) for name, value in nodes.items()}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_junction_in_both_orders(order):
    record = record_of(a=-0.2, b=-0.5)
    found = [("xfe.low", "nfet_01v8", ["a", "g", "0", "0"]), ("xfe.high", "nfet_01v8", ["b", "g", "0", "0"])][::order]
    record["v(g)"] = np.zeros_like(record["time"])
    peak, device = stress.worst(record, found)["junction"]
    assert (peak, device) == (pytest.approx(0.5), "xfe.high")


def test_pfet_junction_is_drain_above_well():
    record = record_of(d=3.5, w=3.3, g=0.0)
    assert stress.device_peaks(record, "pfet_g5v0d10v5", ["d", "g", "w", "w"])["junction"] == pytest.approx(0.2)
    record = record_of(d=3.1, w=3.3, g=0.0)
    assert stress.device_peaks(record, "pfet_g5v0d10v5", ["d", "g", "w", "w"])["junction"] == pytest.approx(0.0)


def test_well_diode_is_anode_over_cathode():
    record = record_of(anode=-0.1, cathode=-0.6)
    assert stress.device_peaks(record, "diode_ps2dn", ["anode", "cathode"])["junction"] == pytest.approx(0.5)
    assert stress.device_peaks(record, "diode_ps2dn", ["cathode", "anode"])["junction"] == pytest.approx(-0.5)


def test_load_reflection_and_available_power():
    time = np.linspace(0, 20 / rf.CARRIER, 4001)
    phase = 2 * np.pi * rf.CARRIER * time
    impedance = 30 + 40j
    record = {"time": time, "v(board)": np.cos(phase + 0.3),
              "i(lload)": np.abs(1 / impedance) * np.cos(phase + 0.3 - np.angle(impedance)),
              "v(source)": 6.3246 * np.sin(phase)}
    found, reflection = stress.load_reflection(record, "lload")
    assert found == pytest.approx(impedance, rel=1e-4)
    assert abs(reflection) == pytest.approx(0.5, rel=1e-4)
    assert np.degrees(np.angle(reflection)) == pytest.approx(90, abs=0.05)
    assert stress.available_dbm(record) == pytest.approx(20.0, abs=0.01)


def test_listing_warning_inside_a_line():
    # the stderr warning lands wherever the buffered stdout stood, here inside the node list
    listing = ("  3374 : m.xfe.xmpa.msky130_fd_pr__pfet_g5v0d10v5 shifted_b shifted vddh vddh"
               "Warning: output of command 'listing' will be truncated\n xfe.xmpa:phv_model l=1\n")
    assert stress.devices(listing, "xfe") == [("xfe.xmpa.msky130_fd_pr__pfet_g5v0d10v5", "pfet_g5v0d10v5",
                                               ["shifted_b", "shifted", "vddh", "vddh"])]


# what can't be judged fails

def test_unrated_device_fails():
    listing = "  2720 : m.xfe.xm1.msky130_fd_pr__nfet_05v0_nvt a b c d xfe.xm1:model l=1\n"
    with pytest.raises(DataError, match="no rating"):
        stress.devices(listing, "xfe")


def test_listing_warning_inside_a_device_line():
    # stderr's warning lands where stdout's buffer ends, here in the middle of a model name
    listing = ("  2404 : m.xfe.xm1.msky130_fd_prWarning: output of command 'listing' will be truncated\n"
               "__nfet_01v8 a g s b xfe.xm1:nshort_model l=1\n")
    assert stress.devices(listing, "xfe") == [("xfe.xm1.msky130_fd_pr__nfet_01v8", "nfet_01v8", ["a", "g", "s", "b"])]


def test_listing_without_transistors_fails():
    with pytest.raises(DataError, match="no transistor"):
        stress.devices("  8209 : l.xbond.lbond board xbond.wire 1n\n", "xfe")


def test_missing_node_fails():
    with pytest.raises(DataError, match="lacks v\\(nowhere\\)"):
        stress.voltage(record_of(a=1.0), "nowhere")


def test_cut_raw_fails(tmp_path):
    folder = run_case(tmp_path)
    data = (folder / "stress.raw").read_bytes()
    (folder / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(DataError, match="bytes of data"):
        stress.read_raw(folder / "cut.raw")
    (folder / "text.raw").write_text("Title: garbled\nValues:\n 0 1 2\n")
    with pytest.raises(DataError, match="not a binary raw file"):
        stress.read_raw(folder / "text.raw")
    with pytest.raises(DataError, match="no such file"):
        stress.read_raw(folder / "missing.raw")


def test_complex_raw_fails(tmp_path):
    folder = run_case(tmp_path)
    data = (folder / "stress.raw").read_bytes().replace(b"Flags: real", b"Flags: complex", 1)
    (folder / "complex.raw").write_bytes(data)
    with pytest.raises(DataError, match="not real"):
        stress.read_raw(folder / "complex.raw")


def test_phasor_keeps_phase():
    time = np.linspace(0, 10 / rf.CARRIER, 3001)
    values = 2.0 * np.cos(2 * np.pi * rf.CARRIER * time - 1.0)
    assert rf.phasor(time, values) == pytest.approx(2.0 * np.exp(-1j), rel=1e-5)



# a 1.8 V device stressed only between its drain or source and its body, every other pair inside 1.98 V

@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_thin_body_only_overstress(terminal):
    # pfet: gate, drain and source near 1.0 V, n-well body at 3.1 V, so only the body pair reaches 2.1 V
    levels = {"drain": 1.0, "gate": 1.0, "source": 1.0, "body": 3.1}
    other = "source" if terminal == "drain" else "drain"
    levels[other] = 2.0
    levels["gate"] = 2.0
    record = record_of(**levels)
    peaks = stress.device_peaks(record, "pfet_01v8", ["drain", "gate", "source", "body"])
    assert peaks["thin"] == pytest.approx(2.1)
    assert peaks["junction"] < 0
