import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas import fit, model, rf
from meas.ngdata import DataError, read

# a set of parameters away from the fit's start, so that a fit that stays put fails
KNOWN = {"c_ant": 0.38e-12, "c_s": 11.2e-12, "r_on": 4.1, "c_off": 0.61e-12, "r_sh": 9.0, "c_sh": 2.9e-12,
         "c_rs": 0.52e-12, "r_rp": 14.0, "c_b": 0.31e-12, "c_gs": 0.57e-12, "gm": 0.082, "r_l": 150.0, "c_out": 0.78e-12}
FREQUENCY = model.SWEEP


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled from its source, and a start-up file that loads it, as signoff's [spice] osdi does."""
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf or ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("osdi")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "shivra.va"), "-o", str(folder / "shivra.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{folder / 'shivra.osdi'}'\n")
    return folder


@pytest.fixture
def model_corner(osdi, tmp_path):
    return model.Corner(tmp_path, "tt", 27.0, 1.8, startup=osdi)


# the fit's network against the compiled model

def test_network_equals_compiled_model(model_corner):
    params = {**KNOWN, "gamma": 1.7}
    response, inoise, _ = model.run_model(model_corner, params, model_corner.folder / "run", dbm=[0.0, 1.0])
    want = fit.responses(FREQUENCY, params, 27.0)
    for name in fit.WEIGHTS:
        np.testing.assert_allclose(response[name], want[name], rtol=1e-5, atol=1e-9)
    np.testing.assert_allclose(inoise, fit.Network(FREQUENCY, params, "rx", 27.0).input_noise(), rtol=1e-5)


def test_hot_model_is_noisier(model_corner):
    params = {**KNOWN, "gamma": 1.7}
    cold = fit.Network(FREQUENCY, params, "rx", -40.0).input_noise()
    hot = fit.Network(FREQUENCY, params, "rx", 125.0).input_noise()
    model_corner.temp = 125.0
    _, inoise, _ = model.run_model(model_corner, params, model_corner.folder / "hot", dbm=[0.0, 1.0])
    np.testing.assert_allclose(inoise, hot, rtol=1e-5)
    assert np.all(hot > cold)


def test_saturation_voltage_moves_the_compression_point_by_its_ratio(model_corner):
    # every voltage of the model scales with v_sat, so doubling it moves the 1 dB point by 6.02 dB
    levels = np.arange(24.0, 40.0, 0.5)
    points = []
    for v_sat in (0.6, 1.2):
        cases = [(f"p{j}", {**KNOWN, "gamma": 1.0, "rapp": 3.0, "v_sat": v_sat}, dbm) for j, dbm in enumerate(levels)]
        drops = model.drops_of(model.run_compression(model_corner, model_corner.folder / f"v{v_sat}", "sweep", cases))
        points.append(fit.compression_point(levels, [drops[f"p{j}"] for j in range(len(levels))]))
    assert points[1] - points[0] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_small_tone_does_not_compress(model_corner):
    cases = [("p0", {**KNOWN, "gamma": 1.0, "rapp": 3.0, "v_sat": 0.6}, -10.0)]
    small, large = model.run_compression(model_corner, model_corner.folder / "small", "small", cases)["p0"]
    assert large == pytest.approx(small, abs=1e-3)
    # the model's TX loss at a small tone is its small-signal loss
    assert small == pytest.approx(rf.db(fit.responses(np.array([rf.CARRIER]), KNOWN, 27.0)["tx_gain"][0]), abs=1e-4)


def test_mode_controls_lag_by_their_time_constants(model_corner):
    # tx_on and guard step at 10 ns, shunt_off up at 50 ns and down at 250 ns, bias_en at 10 ns and lna_en at
    # 200 ns; edges of 10 ps
    taus = {"tau_tx": 15e-9, "tau_sh_off": 25e-9, "tau_sh_on": 40e-9, "tau_guard": 3e-9, "tau_bias": 20e-9, "tau_lna": 35e-9}
    lines = [model.instance("m", "tx_on shunt_off guard bias_en lna_en", {**KNOWN, **taus}, model_corner),
             "rant_m ant_m 0 50", "rtx_m tx_m 0 50", "rout_m out_m 0 1k",
             "vtx tx_on 0 pwl(0 0 10n 0 10.01n 1.8)", "vguard guard 0 pwl(0 0 10n 0 10.01n 1.8)",
             "vsh shunt_off 0 pwl(0 0 50n 0 50.01n 1.8 250n 1.8 250.01n 0)",
             "vbias bias_en 0 pwl(0 0 10n 0 10.01n 1.8)", "vlna lna_en 0 pwl(0 0 200n 0 200.01n 1.8)"]
    control = ["tran 0.1n 400n 0 0.1n", "let itx = i(vtx)", "let iguard = i(vguard)",
               "let ish = i(vsh)",
               "wrdata states.txt v(m_tx_state) v(m_shunt_state) v(m_guard_state) v(m_rx_state) itx iguard ish"]
    folder = model_corner.folder / "states"
    model.ngspice(folder, "states", model.model_deck(model_corner, "states", lines, control), model_corner.startup)
    data = read(folder / "states.txt", "time", "v(m_tx_state)", "v(m_shunt_state)", "v(m_guard_state)", "v(m_rx_state)",
                "itx", "iguard", "ish")
    time = data["time"]
    at = lambda name, when: np.interp(when, time, data[name])
    edge = 10.005e-9
    assert at("v(m_tx_state)", edge - 1e-9) == pytest.approx(0, abs=1e-6)
    assert at("v(m_tx_state)", edge + 15e-9) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert at("v(m_shunt_state)", 49e-9) == pytest.approx(0, abs=1e-6)
    assert at("v(m_shunt_state)", 50.005e-9 + 25e-9) == pytest.approx(1 - np.exp(-1), abs=0.01)
    # each direction its own time constant
    start = at("v(m_shunt_state)", 250e-9)
    assert at("v(m_shunt_state)", 250.005e-9 + 40e-9) == pytest.approx(start * np.exp(-1), abs=0.01)
    assert at("v(m_guard_state)", edge + 3e-9) == pytest.approx(1 - np.exp(-1), abs=0.01)
    # the RX state is the product of the bias's and the LNA's
    bias = 1 - np.exp(-(200.005e-9 + 35e-9 - edge) / 20e-9)
    assert at("v(m_rx_state)", 190e-9) == pytest.approx(0, abs=1e-6)
    assert at("v(m_rx_state)", 200.005e-9 + 35e-9) == pytest.approx(bias * (1 - np.exp(-1)), abs=0.01)
    assert at("v(m_rx_state)", 399e-9) == pytest.approx(1, abs=0.01)
    # the controls draw no current
    assert max(np.max(np.abs(data[name])) for name in ("itx", "iguard", "ish")) < 1e-12


# small-signal fit

def test_fit_recovers_known_network():
    measured = fit.responses(FREQUENCY, KNOWN, 27.0)
    params = fit.fit_small_signal(FREQUENCY, measured, 27.0)
    got = fit.responses(FREQUENCY, params, 27.0)
    at = int(np.argmin(np.abs(FREQUENCY - rf.CARRIER)))
    assert rf.db(got["rx_gain"][at]) == pytest.approx(rf.db(measured["rx_gain"][at]), abs=0.01)
    for name in fit.WEIGHTS:
        np.testing.assert_allclose(got[name], measured[name], rtol=1e-3, atol=1e-4)
    # the parameters that the responses pin down come back too
    for name in ("gm", "r_l", "r_on", "c_out"):
        assert params[name] == pytest.approx(KNOWN[name], rel=0.02)


def test_fit_follows_a_load_ten_times_lower():
    low = {**KNOWN, "r_l": 15.0}
    measured = fit.responses(FREQUENCY, low, 27.0)
    params = fit.fit_small_signal(FREQUENCY, measured, 27.0)
    gain = rf.db(fit.responses(FREQUENCY, params, 27.0)["rx_gain"])
    assert np.max(np.abs(gain - rf.db(measured["rx_gain"]))) < 0.05
    assert params["r_l"] == pytest.approx(15.0, rel=0.05)


@pytest.mark.parametrize("damage", ["missing", "nan", "zero", "short"])
def test_fit_rejects_garbled_responses(damage):
    measured = fit.responses(FREQUENCY, KNOWN, 27.0)
    if damage == "missing":
        del measured["tx_gate"]
    elif damage == "nan":
        measured["rx_gain"][100] = np.nan
    elif damage == "zero":
        measured["tx_gain"][5] = 0
    else:
        measured["s11"] = measured["s11"][:-1]
    with pytest.raises(DataError):
        fit.fit_small_signal(FREQUENCY, measured, 27.0)


# noise fit

def test_gamma_from_known_noise():
    params = dict(KNOWN)
    measured = fit.Network(FREQUENCY, {**params, "gamma": 1.7}, "rx", 125.0).input_noise()
    assert fit.fit_gamma(FREQUENCY, params, measured, 125.0) == pytest.approx(1.7, rel=1e-6)


def test_gamma_below_the_other_sources_fails():
    params = dict(KNOWN)
    quiet = 0.5 * fit.Network(FREQUENCY, {**params, "gamma": 0.0}, "rx", 27.0).input_noise()
    with pytest.raises(DataError, match="gamma"):
        fit.fit_gamma(FREQUENCY, params, quiet, 27.0)


def test_noise_figure_of_model_rises_with_gamma():
    params = dict(KNOWN)
    nf = [rf.at(FREQUENCY, rf.noise_figure_db(fit.Network(FREQUENCY, {**params, "gamma": g}, "rx", 27.0).input_noise(),
                                              rf.Z0, 27.0)) for g in (0.5, 2.0)]
    assert nf[1] > nf[0] + 0.2


# compression point

def test_compression_point_interpolates():
    power = np.array([20.0, 28.0, 30.0, 32.0, 34.0])
    drop = np.array([0.01, 0.05, 0.2, 0.8, 1.8])
    assert fit.compression_point(power, drop) == pytest.approx(32.4, abs=1e-9)
    assert fit.compression_point(power, drop, level=0.2) == pytest.approx(30.0, abs=1e-9)


def test_compression_point_takes_the_first_crossing():
    power = np.array([28.0, 30.0, 32.0, 34.0, 36.0])
    # through 1 dB, back below it, and through again
    assert fit.compression_point(power, [0.2, 1.2, 0.9, 1.5, 2.0]) == pytest.approx(29.6, abs=1e-9)
    assert fit.compression_point(power, [0.2, 0.9, 1.2, 0.5, 2.0]) == pytest.approx(30.0 + 2 / 3, abs=1e-9)


def test_compression_point_never_reached_and_bad_sweeps():
    assert fit.compression_point([20.0, 30.0], [0.1, 0.5]) is None
    with pytest.raises(DataError, match="already"):
        fit.compression_point([20.0, 30.0], [1.5, 2.0])
    with pytest.raises(DataError, match="rising"):
        fit.compression_point([30.0, 20.0], [0.1, 1.5])
    with pytest.raises(DataError, match="rising"):
        fit.compression_point([20.0], [1.5])


def test_available_power_of_an_emf():
    # 20 dBm from 50 ohm is a 6.3246 V peak EMF, as in tx_compression
    assert fit.emf_for_dbm(20.0) == pytest.approx(6.3246, abs=1e-4)
    assert fit.emf_for_dbm(26.0) / fit.emf_for_dbm(20.0) == pytest.approx(10 ** 0.3, rel=1e-9)


def test_tone_gain_of_known_sines():
    time = np.linspace(0, 40 / rf.CARRIER, 6401)
    emf = 2.0 * np.sin(2 * np.pi * rf.CARRIER * time)
    load = 0.45 * np.sin(2 * np.pi * rf.CARRIER * time + 1.0) + 0.1
    assert rf.tone_gain_db(time, load, emf) == pytest.approx(20 * np.log10(0.45 / 1.0), abs=1e-3)


# time constants

def write_wake(folder, tau_bias=20e-9, tau_lna=35e-9, bias_edge=20e-9, lna_edge=520e-9, length=1.12e-6):
    time = np.linspace(0, length, 22401)
    bias_en = np.where(time > bias_edge, 1.8, 0.0)
    lna_en = np.where(time > lna_edge, 1.8, 0.0)
    vbias = np.where(time > bias_edge, 0.83 * (1 - np.exp(-(time - bias_edge) / tau_bias)), 0.0)
    im1 = np.where(time > lna_edge, 9e-3 * (1 - np.exp(-(time - lna_edge) / tau_lna)), 0.0)
    rows = np.column_stack([time, bias_en, lna_en, vbias, im1])
    (folder / "wake.txt").write_text("time vbias_en vlna_en vbias im1\n"
                                     + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def test_time_constants_of_known_exponentials(tmp_path):
    write_wake(tmp_path)
    taus = model.enable_taus(tmp_path)
    assert taus["tau_bias"] == pytest.approx(20e-9, rel=0.01)
    assert taus["tau_lna"] == pytest.approx(35e-9, rel=0.01)


def test_time_constants_in_both_orders(tmp_path):
    write_wake(tmp_path, tau_bias=35e-9, tau_lna=20e-9)
    taus = model.enable_taus(tmp_path)
    assert taus["tau_bias"] == pytest.approx(35e-9, rel=0.01)
    assert taus["tau_lna"] == pytest.approx(20e-9, rel=0.01)


def test_time_constants_need_both_edges_in_order(tmp_path):
    write_wake(tmp_path, bias_edge=520e-9, lna_edge=20e-9)
    with pytest.raises(DataError, match="edge"):
        model.enable_taus(tmp_path)


def test_unsettled_current_fails(tmp_path):
    write_wake(tmp_path, tau_lna=400e-9)
    with pytest.raises(DataError, match="settling"):
        model.enable_taus(tmp_path)


def test_missing_or_garbled_wake_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        model.enable_taus(tmp_path)
    (tmp_path / "wake.txt").write_text("time vbias_en vlna_en vbias\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(DataError, match="no vector im1"):
        model.enable_taus(tmp_path)


def test_settle_tau_is_one_percent_over_ln_100():
    assert fit.settle_tau(69.3e-9) == pytest.approx(15.05e-9, rel=1e-3)
    with pytest.raises(DataError):
        fit.settle_tau(0.0)


# figures in band

def test_band_figures_pick_the_worst_in_both_orders():
    # each figure moves by 1 dB across the band, one way and then the other
    ramp = (FREQUENCY - 2.40e9) / 0.084e9
    twice = 20 * np.log10(2)
    want = {1: {"rx_gain_min_db": 22 + twice, "s11_db": -14, "rx_tx_isolation_db": 10, "tx_il_db": 2, "tx_isolation_db": 29},
            -1: {"rx_gain_min_db": 21 + twice, "s11_db": -15, "rx_tx_isolation_db": 9, "tx_il_db": 1, "tx_isolation_db": 30}}
    for sign, figures_wanted in want.items():
        slope = sign * ramp
        response = {"rx_gain": 2 * 10 ** ((22 + slope) / 20), "s11": 10 ** ((-15 + slope) / 20),
                    "rx_tx": 10 ** ((-10 - slope) / 20), "tx_gain": 10 ** ((-1 - slope) / 20),
                    "tx_gate": 10 ** ((-30 + slope) / 20)}
        figures = model.band_figures(FREQUENCY, response, np.full(len(FREQUENCY), 1.3e-9), 27.0)
        for name, value in figures_wanted.items():
            assert figures[name] == pytest.approx(value, abs=1e-3), (sign, name)
        assert figures["rx_gain_db"] == pytest.approx(22 + sign * 0.04 / 0.084 + twice, abs=1e-3)


def test_responses_need_the_sweep(tmp_path):
    table = {"frequency": np.linspace(1e9, 5e9, 1000), "vport": np.ones(1000), "vout": np.ones(1000),
             "vtx": np.ones(1000)}
    tx = {"frequency": FREQUENCY, "vload": np.ones(1001), "vgate": np.ones(1001)}
    noise = {"frequency": FREQUENCY, "inoise_spectrum": np.ones(1001)}
    with pytest.raises(DataError, match="sweep"):
        model.small_signal(table, tx, noise)


# the bench itself

def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "not set" in done.stderr
