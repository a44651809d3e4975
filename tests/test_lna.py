import numpy as np
import pytest

from meas.__main__ import lna_current, lna_nf, main
from meas.ngdata import DataError

from test_meas import pad_loss_db, write


# M1's current through L_S, averaged over the settled end

def test_current_is_the_mean_of_the_last_fifth(tmp_path):
    time = np.linspace(0, 400e-9, 4001)
    # starts at 20 mA, settles to 8.8 mA with a 10 ns constant, plus a 1 GHz ripple that averages out
    current = 8.8e-3 + 11.2e-3 * np.exp(-time / 10e-9) + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)
    write(tmp_path / "current.txt", ["time", "im1"], np.column_stack([time, current]))
    assert lna_current(tmp_path)["m1_ma"] == pytest.approx(8.8, abs=1e-3)


def test_current_keeps_its_sign(tmp_path):
    time = np.linspace(0, 400e-9, 4001)
    write(tmp_path / "current.txt", ["time", "im1"], np.column_stack([time, -4.4e-3 * np.ones_like(time)]))
    assert lna_current(tmp_path)["m1_ma"] == pytest.approx(-4.4, abs=1e-6)


def test_current_ignores_the_start(tmp_path):
    time = np.linspace(0, 400e-9, 4001)
    # 18 mA for the first four fifths, 9 mA after: only the end counts
    current = np.where(time < 320e-9, 18e-3, 9e-3)
    write(tmp_path / "current.txt", ["time", "im1"], np.column_stack([time, current]))
    assert lna_current(tmp_path)["m1_ma"] == pytest.approx(9.0, abs=0.01)


def test_current_needs_its_vector(tmp_path):
    time = np.linspace(0, 400e-9, 11)
    write(tmp_path / "current.txt", ["time", "ivdd"], np.column_stack([time, np.ones_like(time)]))
    with pytest.raises(DataError):
        lna_current(tmp_path)


def test_current_garbled_input_fails(tmp_path, capsys):
    (tmp_path / "current.txt").write_text("time im1\n0 1e-3\n1e-9 x\n")
    assert main(["lna_current", "--dir", str(tmp_path)]) == 1
    assert "lna_current" in capsys.readouterr().err


# noise figure of the LNA alone, as the front-end's

def test_noise_figure_of_a_known_pad(spice, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    figures = lna_nf(spice("pad_noise.sp", temp=16.85))
    assert figures["nf_db"] == pytest.approx(pad_loss_db(), abs=0.01)


def test_noise_figure_needs_temperature(spice, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_TEMP"):
        lna_nf(spice("pad_noise.sp"))
