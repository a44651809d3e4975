import numpy as np
import pytest

from meas.__main__ import gate_driver_settle, main
from meas.ngdata import DataError
from test_meas import write

HEADER = ["time", "vcontrol", "vshunt_control", "vswitch", "vhigh"]
TIME = np.arange(0, 620e-9, 50e-12)


def control(rise, fall):
    return 1.8 * ((TIME > rise) & (TIME < fall))


def gate(tau_on, tau_off, top=3.3, on=20e-9, off=376.25e-9):
    """A gate rising towards top after on and falling towards 0 V after off, as exponentials."""
    up = top * (1 - np.exp(-np.clip(TIME - on, 0, None) / tau_on)) * (TIME >= on)
    held = top * (1 - np.exp(-(off - on) / tau_on))
    return np.where(TIME < off, up, held * np.exp(-(TIME - off) / tau_off))


def write_gate(folder, switch, shunt_fall=220e-9):
    write(folder / "gate.txt", HEADER, np.column_stack([TIME, control(20e-9, 376.25e-9), control(20e-9, shunt_fall),
                                                        switch, 3.3 * np.ones_like(TIME)]))


def test_settling_is_the_slower_edge_in_both_orders(tmp_path):
    # within 1 % of vddh: tau ln(100) on each edge
    for tau_on, tau_off in ((15e-9, 10e-9), (10e-9, 15e-9)):
        write_gate(tmp_path, gate(tau_on, tau_off))
        figures = gate_driver_settle(tmp_path)
        assert figures["rise_ns"] == pytest.approx(tau_on * 1e9 * np.log(100), abs=0.2)
        assert figures["fall_ns"] == pytest.approx(tau_off * 1e9 * np.log(100), abs=0.2)
        assert figures["settle_ns"] == pytest.approx(15 * np.log(100), abs=0.2)


def test_rising_edge_is_judged_up_to_the_shunt_edge(tmp_path):
    # the shunt's turn-on at 220 ns kicks the gate 0.1 V for 10 ns; it falls outside the rising edge's span
    kicked = gate(15e-9, 10e-9) - 0.1 * ((TIME > 221e-9) & (TIME < 231e-9))
    write_gate(tmp_path, kicked)
    assert gate_driver_settle(tmp_path)["rise_ns"] == pytest.approx(15 * np.log(100), abs=0.2)
    # with shunt_off falling only with tx_on, the kick counts: the gate is back at 231 ns
    write_gate(tmp_path, kicked, shunt_fall=376.25e-9)
    assert gate_driver_settle(tmp_path)["rise_ns"] == pytest.approx(211, abs=0.2)


def test_gate_on_the_low_supply_reads_the_whole_span(tmp_path):
    # a gate that rises only to 1.8 V never comes within 1 % of vddh: it reads the 200 ns up to the shunt edge
    write_gate(tmp_path, gate(10e-9, 10e-9, top=1.8))
    figures = gate_driver_settle(tmp_path)
    assert figures["settle_ns"] == pytest.approx(200, abs=0.2)
    assert figures["fall_ns"] < 60


def test_missing_record_fails(tmp_path, capsys):
    assert main(["gate_driver_settle", "--dir", str(tmp_path)]) != 0
    assert "gate.txt" in capsys.readouterr().err


def test_missing_gate_fails(tmp_path):
    write(tmp_path / "gate.txt", ["time", "vcontrol", "vshunt_control", "vhigh"], [[0, 0, 0, 3.3], [1e-9, 1.8, 1.8, 3.3]])
    with pytest.raises(DataError, match="no vector vswitch"):
        gate_driver_settle(tmp_path)


def test_control_without_edges_fails(tmp_path):
    write(tmp_path / "gate.txt", HEADER, np.column_stack([TIME, np.zeros_like(TIME), control(20e-9, 220e-9),
                                                          gate(10e-9, 10e-9), 3.3 * np.ones_like(TIME)]))
    with pytest.raises(DataError, match="lacks the control edges"):
        gate_driver_settle(tmp_path)


def test_garbled_number_fails(tmp_path):
    write_gate(tmp_path, gate(10e-9, 10e-9))
    text = (tmp_path / "gate.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "gate.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        gate_driver_settle(tmp_path)
