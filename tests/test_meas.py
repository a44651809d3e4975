import numpy as np
import pytest

from meas import rf
from meas.__main__ import (main, rx_gain, rx_nf, rx_s11, rx_stability, rx_switch_isolation, sequence, tx_compression,
                           tx_switch_il, tx_switch_isolation)
from meas.ngdata import DataError, read

FREQUENCY = np.linspace(1e9, 3e9, 11)


def rc_network(r_series=30.0, c_shunt=1e-12, r_shunt=200.0):
    """S of a series R then shunt C and R between Z0 ports, from ABCD."""
    w = 2 * np.pi * FREQUENCY
    y = 1j * w * c_shunt + 1 / r_shunt
    a, b, c, d = 1 + r_series * y, r_series, y, 1
    z0 = rf.Z0
    den = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / den, 2 / den, 2 * (a * d - b * c) / den, (-a + b / z0 - c * z0 + d) / den)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


# S-parameters of known RC networks

def test_rc_two_port_s_parameters(spice):
    folder = spice("rc_twoport.sp")
    first, second = read(folder / "port1.txt", "v1", "v2"), read(folder / "port2.txt", "v1", "v2")
    measured = rf.s_from_runs(first["v1"], first["v2"], second["v1"], second["v2"], 1.0)
    for got, want in zip(measured, rc_network()):
        np.testing.assert_allclose(got, want, rtol=1e-5, atol=1e-7)


def test_s11_of_rc_load_in_db(spice, tmp_path):
    folder = spice("rc_twoport.sp")
    data = read(folder / "s11.txt", "frequency", "vport")
    want = rc_network()[0]
    np.testing.assert_allclose(rf.s11_from_port(data["vport"], 1.0), want, rtol=1e-5, atol=1e-7)


def test_passive_network_is_stable(spice):
    figures = rx_stability(spice("rc_twoport.sp"))
    s11, s21, s12, s22 = rc_network()
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert figures["mu_min"] == pytest.approx(mu.min(), rel=1e-5)
    assert figures["mu_min"] > 1


def test_negative_resistor_is_unstable(spice):
    figures = rx_stability(spice("series_negative.sp"))
    # series Z between ports: S11 = S22 = Z / (Z + 2 Z0), S21 = S12 = 2 Z0 / (Z + 2 Z0)
    z = -30.0
    s11, s21 = z / (z + 100), 100 / (z + 100)
    mu = (1 - s11**2) / (abs(s11 - (s11**2 - s21**2) * s11) + s21**2)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-5)
    assert figures["mu_min"] < 1


# insertion loss of a known series network

def series_loss_db(frequency, r_series=30.0, c_series=2e-12):
    """Loss of a series R and C between Z0 ports: S21 = 2 Z0 / (2 Z0 + Z)."""
    z = r_series + 1 / (2j * np.pi * frequency * c_series)
    return -20 * np.log10(abs(2 * rf.Z0 / (2 * rf.Z0 + z)))


def test_series_network_insertion_loss(spice):
    figures = tx_switch_il(spice("series_loss.sp"))
    assert figures["il_db"] == pytest.approx(series_loss_db(2.44e9), abs=0.01)
    # the capacitor's reactance falls with frequency, so the worst loss is at the low band edge
    assert figures["il_band_db"] == pytest.approx(series_loss_db(2.40e9), abs=0.01)
    assert figures["il_band_db"] > figures["il_db"]


def test_switch_loss_worst_in_both_orders(tmp_path):
    frequency = np.linspace(2.38e9, 2.5e9, 61)
    ramp = (frequency - 2.38e9) / 0.12e9
    # rising loss is worst at 2.484 GHz, falling loss at 2.40 GHz
    for loss, worst in ((0.5 + ramp, 0.5 + 0.104 / 0.12), (1.5 - ramp, 1.5 - 0.02 / 0.12)):
        vload = 0.5 * 10 ** (-loss / 20)
        write(tmp_path / "il.txt", ["frequency", "vload", "vload"],
              np.column_stack([frequency, vload, np.zeros_like(vload)]))
        figures = tx_switch_il(tmp_path)
        assert figures["il_db"] == pytest.approx(1.0, abs=1e-6)
        assert figures["il_band_db"] == pytest.approx(worst, abs=1e-6)


def test_switch_loss_needs_the_carrier(tmp_path):
    frequency = np.linspace(2.38e9, 2.5e9, 60)
    write(tmp_path / "il.txt", ["frequency", "vload", "vload"],
          np.column_stack([frequency, np.full(60, 0.45), np.zeros(60)]))
    with pytest.raises(ValueError, match="no point"):
        tx_switch_il(tmp_path)


def test_switch_loss_garbled_input_fails(tmp_path, capsys):
    assert main(["tx_switch_il", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    write(tmp_path / "il.txt", ["frequency", "vant", "vant"], [[2.40e9, 0.45, 0.0], [2.44e9, 0.45, 0.0]])
    with pytest.raises(DataError, match="no vector vload"):
        tx_switch_il(tmp_path)


# RX gain of a known series network

def test_series_network_gain(spice):
    figures = rx_gain(spice("series_gain.sp"))
    assert figures["gain_db"] == pytest.approx(-series_loss_db(2.44e9), abs=0.01)
    # the capacitor passes least at the low band edge
    assert figures["gain_band_db"] == pytest.approx(-series_loss_db(2.40e9), abs=0.01)


def test_gain_worst_in_both_orders(tmp_path):
    frequency = np.linspace(2.38e9, 2.5e9, 61)
    ramp = (frequency - 2.38e9) / 0.12e9
    # rising gain is least at 2.40 GHz, falling gain at 2.484 GHz
    for gain, least in ((20 + ramp, 20 + 0.02 / 0.12), (24 - ramp, 24 - 0.104 / 0.12)):
        vout = 0.5 * 10 ** (gain / 20)
        write(tmp_path / "gain.txt", ["frequency", "vout", "vout"], np.column_stack([frequency, np.zeros_like(vout), vout]))
        figures = rx_gain(tmp_path)
        assert figures["gain_db"] == pytest.approx(gain[30], abs=1e-6)
        assert figures["gain_band_db"] == pytest.approx(least, abs=1e-6)


def test_gain_garbled_input_fails(tmp_path, capsys):
    assert main(["rx_gain", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    write(tmp_path / "gain.txt", ["frequency", "vload", "vload"], [[2.40e9, 5.0, 0.0], [2.44e9, 5.0, 0.0]])
    with pytest.raises(DataError, match="no vector vout"):
        rx_gain(tmp_path)


# noise figure of a resistive pad

def pad_loss_db():
    """Loss of the T pad between Z0 ports, voltage into Z0 against the incident half EMF."""
    r1, r2, z0 = 16.67, 66.67, 50.0
    right = r1 + z0
    shunt = r2 * right / (r2 + right)
    vout = shunt / (z0 + r1 + shunt) * z0 / right
    return 20 * np.log10(0.5 / vout)


def test_pad_noise_figure_equals_loss_at_290k(spice, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    figures = rx_nf(spice("pad_noise.sp", temp=16.85))
    assert figures["nf_db"] == pytest.approx(pad_loss_db(), abs=0.01)


def test_hot_pad_is_referred_to_290k(spice, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    figures = rx_nf(spice("pad_noise.sp", temp=125))
    loss = 10 ** (pad_loss_db() / 10)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(1 + (loss - 1) * 398.15 / 290), abs=0.01)


def test_noise_figure_needs_temperature(spice, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_TEMP"):
        rx_nf(spice("pad_noise.sp"))


# isolation of the tx_switch alone, with its shunt

def shunted_isolation_db(frequency):
    """Series 0.4 pF into 50 ohm shunted by 8 ohm and 4 pF, from a 50 ohm source: v(tx) against half the EMF."""
    w = 2 * np.pi * frequency
    load = 1 / (1 / 50 + 1 / (8 + 1 / (1j * w * 4e-12)))
    v_tx = load / (50 + 1 / (1j * w * 0.4e-12) + load)
    return -20 * np.log10(abs(v_tx) / 0.5)


def test_shunted_isolation_least_at_top_of_band(spice):
    figures = tx_switch_isolation(spice("shunt_isolation.sp"))
    assert figures["iso_db"] == pytest.approx(shunted_isolation_db(2.44e9), abs=0.01)
    assert figures["iso_band_db"] == pytest.approx(shunted_isolation_db(2.484e9), abs=0.01)
    assert figures["iso_band_db"] < figures["iso_db"]


def test_shunted_isolation_needs_the_port_voltage(tmp_path):
    write(tmp_path / "iso.txt", ["frequency", "vnodeb", "vnodeb"], [[2.44e9, 0.1, 0.0], [2.45e9, 0.1, 0.0]])
    with pytest.raises(DataError, match="no vector vtx"):
        tx_switch_isolation(tmp_path)


# isolation of the rx_switch alone

def series_isolation_db(series):
    """A series impedance between 50 ohm source and load: load voltage against the incident half EMF."""
    return -rf.db(rf.Z0 / (2 * rf.Z0 + series) / 0.5)


def test_switch_isolation_worst_at_top_of_band(spice):
    # a series capacitor passes more as frequency rises, so the worst point is 2.484 GHz, not 2.5 GHz
    figures = rx_switch_isolation(spice("series_capacitor_isolation.sp"))
    reactance = 1 / (1j * 2 * np.pi * 2.484e9 * 0.2e-12)
    assert figures["iso_db"] == pytest.approx(series_isolation_db(reactance), abs=0.01)
    assert figures["iso_center_db"] == pytest.approx(series_isolation_db(1 / (1j * 2 * np.pi * 2.44e9 * 0.2e-12)), abs=0.01)


def test_switch_isolation_worst_at_bottom_of_band(spice):
    # a series inductor passes less as frequency rises, so the worst point is 2.40 GHz, not 2.38 GHz
    figures = rx_switch_isolation(spice("series_inductor_isolation.sp"))
    assert figures["iso_db"] == pytest.approx(series_isolation_db(1j * 2 * np.pi * 2.40e9 * 20e-9), abs=0.01)


def test_switch_isolation_needs_node_b(tmp_path):
    write(tmp_path / "iso.txt", ["frequency", "vgate", "vgate"], [[2.4e9, 0.1, 0.0], [2.44e9, 0.1, 0.0]])
    with pytest.raises(DataError, match="no vector vnodeb"):
        rx_switch_isolation(tmp_path)
    with pytest.raises(DataError, match="no such file"):
        rx_switch_isolation(tmp_path / "missing")


# envelopes and tones

def settling_record(tau=200e-9, depth=0.3, final=0.05, length=1.5e-6):
    step = 1 / (rf.CARRIER * 40)
    time = np.arange(0, length, step)
    amplitude = final * (1 - depth * np.exp(-time / tau))
    return time, amplitude * np.sin(2 * np.pi * rf.CARRIER * time)


def test_envelope_settles_as_known_exponential():
    tau, depth, final = 200e-9, 0.3, 0.05
    time, values = settling_record(tau, depth, final)
    ends, amplitude = rf.envelope(time, values)
    settled = rf.settle_time(ends, amplitude, final, 0.5, 0.0)
    want = tau * np.log(depth / (1 - 10 ** (-0.5 / 20)))
    assert settled == pytest.approx(want, abs=2e-9)


def test_settling_from_above_and_below():
    time = np.linspace(0, 1e-6, 1001)
    rising = 1 - 0.5 * np.exp(-time / 1e-7)
    falling = 1 + 0.5 * np.exp(-time / 1e-7)
    up, down = rf.settle_time(time, rising, 1.0, 0.5, 0), rf.settle_time(time, falling, 1.0, 0.5, 0)
    assert up == pytest.approx(1e-7 * np.log(0.5 / (1 - 10 ** (-0.5 / 20))), abs=2e-9)
    assert down == pytest.approx(1e-7 * np.log(0.5 / (10 ** (0.5 / 20) - 1)), abs=2e-9)
    assert down != pytest.approx(up, abs=2e-9)


def test_never_settled_is_none():
    time = np.linspace(0, 1e-6, 101)
    assert rf.settle_time(time, np.full(101, 0.5), 1.0, 0.5, 0) is None


def test_tone_amplitude_and_phase_free():
    time = np.linspace(0, 20 / rf.CARRIER, 4001)
    values = 0.3 + 1.7 * np.sin(2 * np.pi * rf.CARRIER * time + 0.4) + 0.2 * np.sin(2 * np.pi * 3 * rf.CARRIER * time)
    assert rf.tone(time, values) == pytest.approx(1.7, rel=1e-3)


def test_worst_in_both_orders():
    for values in ([1.0, 3.0, 2.0], [2.0, 3.0, 1.0]):
        assert rf.worst(values, "max") == 3.0
        assert rf.worst(values, "min") == 1.0


def test_band_needs_points():
    with pytest.raises(ValueError, match="points"):
        rf.in_band([1e9, 2e9], [0, 0])


def test_compression_figures(tmp_path):
    time = np.arange(0, 40e-9, 5e-12)
    carrier = np.sin(2 * np.pi * rf.CARRIER * time)
    emf = 6.3246 * carrier
    load = 0.5 * emf * 10 ** (-1.2 / 20) * 10 ** (-0.7 / 20)
    write(tmp_path / "small.txt", ["frequency", "vload", "vload"], [[rf.CARRIER, 0.5 * 10 ** (-1.2 / 20), 0.0]])
    body, ant = 0.2 * carrier, np.zeros_like(time)
    sd = -0.25 * np.ones_like(time)
    dnw = 3.3 + 0.1 * carrier
    write(tmp_path / "large.txt", ["time", "vload", "vemf", "vbody", "vant", "vsd", "vdnw"],
          np.column_stack([time, load, emf, body, ant, sd, dnw]))
    figures = tx_compression(tmp_path)
    assert figures["gain_drop_db"] == pytest.approx(0.7, abs=0.01)
    assert figures["body_forward_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["dnw_min_v"] == pytest.approx(3.2, abs=0.01)


SEQUENCE_STEP = 1 / (rf.CARRIER * 32)
T_EN, T_TX, T_RX = 100e-9, 1.2e-6, 1.95e-6


def write_sequence(folder, gain, final_gain, ready_after, gate=None):
    """A sequence record: the tone through gain(time), en and tx_req edges, and ready rising the given
    times after each of the three requests, falling 60 ns after the next one; and the static front-end's
    .ac gain, final_gain, beside it."""
    time = np.arange(0, 3e-6, SEQUENCE_STEP)
    emf = 6.3246e-3 * np.sin(2 * np.pi * rf.CARRIER * time)
    en = 1.8 * (time > T_EN)
    tx_req = 1.8 * ((time > T_TX) & (time < T_RX))
    rx_ready, tx_ready, rx_again = ready_after
    ready = 1.8 * (((time > T_EN + rx_ready) & (time < T_TX + 60e-9)) | ((time > T_TX + tx_ready) & (time < T_RX + 60e-9))
                   | (time > T_RX + rx_again))
    gate = np.zeros_like(time) if gate is None else gate(time)
    write(folder / "sequence.txt", ["time", "vout", "vemf", "vgate", "ven", "vtxreq", "vready", "vpaen"],
          np.column_stack([time, 0.5 * gain(time) * emf, emf, gate, en, tx_req, ready, np.zeros_like(time)]))
    static = time[time < 50e-9]
    write(folder / "final.txt", ["time", "vout", "vemf"],
          np.column_stack([static, 0.5 * final_gain * emf[:len(static)], emf[:len(static)]]))
    write(folder / "final_ac.txt", ["frequency", "vout", "vout"], [[rf.CARRIER, 0.0, -0.5 * final_gain * 1.04]])
    write_switches(folder, time)


def write_switches(folder, time, bump_at=1.2e-6):
    """The switches through TX: the PA's envelope up from 1.0 us and down to zero at 1.3 us; the shunt on at
    3.3 V outside 0.95 to 1.4 us, else its gate at half and its drain at the whole carrier swing of 2 V over
    a 2.6 V bias; M_T's drive at 3.3 V from 0.9 to 1.45 us, with a 0.2 V dip at bump_at."""
    phase = np.sin(2 * np.pi * rf.CARRIER * time)
    envelope = np.clip((time - 1.0e-6) / 50e-9, 0, 1) * (time < 1.3e-6)
    shunt_off = (time > 0.95e-6) & (time < 1.4e-6)
    gate = np.where(shunt_off, 0.5 * phase, 3.3)
    drain = np.where(shunt_off, 2.6 + 2.0 * envelope * phase, 0.0)
    source = np.where(shunt_off, 2.6, 0.0)
    drive = 3.3 * ((time > 0.9e-6) & (time < 1.45e-6)) - 0.2 * (np.abs(time - bump_at) < 1e-9)
    write(folder / "switches.txt", ["time", "venvelope", "vshunt_gate", "vshunt_drain", "vshunt_source", "vtx_drive"],
          np.column_stack([time, envelope, gate, drain, source, drive]))


def test_sequence_figures(tmp_path):
    tau, final_gain = 150e-9, 10.0

    def gain(time):
        rising = final_gain * (1 - 0.4 * np.exp(-np.clip(time - T_EN, 0, None) / tau)) * (time > T_EN)
        return np.where((time > T_TX) & (time < T_RX + 0.7e-6), 0.0, rising)

    def gate(time):
        spike = (time > 1.5e-6) & (time < 1.5e-6 + SEQUENCE_STEP * 3)
        return 0.5 + 0.01 * np.sin(2 * np.pi * rf.CARRIER * time) - 0.9 * spike

    write_sequence(tmp_path, gain, final_gain, (0.8e-6, 0.5e-6, 0.7e-6), gate)
    figures = sequence(tmp_path)
    want = tau * np.log(0.4 / (1 - 10 ** (-0.5 / 20)))
    assert figures["wake_ns"] == pytest.approx(want * 1e9, abs=3)
    assert figures["rx_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["lna_gate_peak_v"] == pytest.approx(0.51, abs=0.01)
    assert figures["ready_rx_ns"] == pytest.approx(800, abs=1)
    assert figures["ready_tx_ns"] == pytest.approx(500, abs=1)
    assert figures["ready_rx_again_ns"] == pytest.approx(700, abs=1)
    assert figures["final_gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["gain_offset_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["final_gain_ac_db"] == pytest.approx(20.0 + rf.db(1.04), abs=1e-6)
    assert figures["steps_rx"] == pytest.approx(1e-7 / SEQUENCE_STEP, rel=0.01)


def test_gain_after_the_sequence_against_static_gain(tmp_path):
    """A transient gain 0.3 dB above the static copy's prints as +0.3 dB, in both orders."""
    for gain_db, final_db in ((20.3, 20.0), (20.0, 20.3)):
        write_sequence(tmp_path, lambda time: 10 ** (gain_db / 20) * (time > T_EN), 10 ** (final_db / 20),
                       (0.8e-6, 0.5e-6, 0.7e-6))
        figures = sequence(tmp_path)
        assert figures["final_gain_db"] == pytest.approx(final_db, abs=0.01)
        assert figures["gain_offset_db"] == pytest.approx(gain_db - final_db, abs=0.01)


def test_switches_while_the_pa_drives(tmp_path):
    # while the envelope is up, the shunt's gate stands at most 2.6 - 1.5 = 1.1 V below its drain's trough (and
    # 3.3 V above before and after, which must not count); M_T's drive dips to 3.1 V, early or late in the burst
    from meas.__main__ import switch_overlap
    time = np.arange(0, 2e-6, SEQUENCE_STEP)
    for bump_at in (1.05e-6, 1.25e-6):
        write_switches(tmp_path, time, bump_at)
        figures = switch_overlap(tmp_path)
        assert figures["shunt_gate_source_max_v"] == pytest.approx(-1.1, abs=0.01)
        assert figures["tx_drive_min_v"] == pytest.approx(3.1, abs=1e-6)


def test_switches_need_the_pa(tmp_path):
    from meas.__main__ import switch_overlap
    time = np.arange(0, 0.9e-6, SEQUENCE_STEP)
    write_switches(tmp_path, time)
    with pytest.raises(DataError, match="never drives"):
        switch_overlap(tmp_path)


def test_sequence_needs_static_gain(tmp_path):
    write_sequence(tmp_path, lambda time: 10.0 * (time > T_EN), 10.0, (0.8e-6, 0.5e-6, 0.7e-6))
    (tmp_path / "final.txt").unlink()
    with pytest.raises(DataError, match="no such file"):
        sequence(tmp_path)


def test_wake_is_against_true_final_gain(tmp_path):
    """A slow tail that ends after the first RX period must not pass against its own late value."""

    def gain(time):
        return 10.0 * (1 - 0.3 * np.exp(-np.clip(time - T_EN, 0, None) / 1e-6)) * (time > T_EN)

    write_sequence(tmp_path, gain, 10.0, (0.8e-6, 0.5e-6, 0.75e-6))
    with pytest.raises(DataError, match="did not settle"):
        sequence(tmp_path)


# missing and garbled ngspice output

def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read(tmp_path / "noise.txt")


def test_cut_row_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e9 2e-9\n1.1e9\n")
    with pytest.raises(DataError, match="columns"):
        read(tmp_path / "noise.txt")


def test_garbled_number_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e9 2e-9\n1.1e9 nan\n")
    with pytest.raises(DataError, match="finite"):
        read(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e9 2e-9\n1.1e9 2.0e-9x\n")
    with pytest.raises(DataError, match="not a number"):
        read(tmp_path / "noise.txt")


def test_missing_vector_fails(tmp_path):
    write(tmp_path / "s11.txt", ["frequency", "v1", "v1"], [[2.4e9, 0.5, 0.0], [2.44e9, 0.5, 0.0]])
    with pytest.raises(DataError, match="no vector vport"):
        rx_s11(tmp_path)


def test_command_fails_with_message(tmp_path, capsys):
    assert main(["rx_s11", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_prints_figures(spice, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    folder = spice("pad_noise.sp", temp=16.85)
    assert main(["rx_nf", "--dir", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["nf_db"]) == pytest.approx(pad_loss_db(), abs=0.01)


def test_supply_current_sums_every_pin_after_start(tmp_path):
    time = np.linspace(0, 400e-9, 4001)
    start = np.exp(-time / 10e-9)
    write(tmp_path / "supply.txt", ["time", "ivdd", "ivddh", "iiref", "viref_pin", "im1"],
          np.column_stack([time, 9e-3 + 5e-3 * start, 1e-6 + 1e-3 * start, 50e-6 * np.ones_like(time), 0.6 + start,
                           8.5e-3 + 4e-3 * start]))
    from meas.__main__ import pd_front_end, rx_current
    figures = rx_current(tmp_path)
    assert figures["idd_ma"] == pytest.approx(9.051, abs=1e-3)
    assert figures["m1_ma"] == pytest.approx(8.5, abs=1e-3)
    figures = pd_front_end(tmp_path)
    assert figures["idd_ua"] == pytest.approx(9051, rel=1e-4)
    assert figures["iref_pin_v"] == pytest.approx(1.6, abs=1e-3)


# gate settling

def write_gates(folder, tau_on, tau_off, guard_tau=2e-9):
    """Gates that follow the control's edges at 20 ns and 220 ns as exponentials towards 3.3 V and 0 V."""
    time = np.arange(0, 420e-9, 50e-12)
    control = 1.8 * ((time > 20e-9) & (time < 220e-9))

    def gate(rise, fall):
        up = 3.3 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / rise)) * (time >= 20e-9)
        top = 3.3 * (1 - np.exp(-200e-9 / rise))
        return np.where(time < 220e-9, up, top * np.exp(-(time - 220e-9) / fall))

    write(folder / "gates.txt", ["time", "vcontrol", "vswitch", "vseries1", "vseries2", "vshunt1", "vshunt2", "vhigh"],
          np.column_stack([time, control, gate(tau_on, tau_off), gate(guard_tau, guard_tau), gate(guard_tau, guard_tau),
                           gate(guard_tau, guard_tau), gate(guard_tau, 3 * guard_tau), 3.3 * np.ones_like(time)]))
    write_shunt(folder, time, control)


def write_shunt(folder, time, control, gate_off=5e-9, gate_on=8e-9, drain_tau=20e-9, source_tau=10e-9, level=2.6):
    """The TX shunt: its gate falls from 3.3 V after the rising control edge at 20 ns and rises back after the
    falling one at 220 ns; drain and source rise towards level with their own time constants."""
    after_on = np.clip(time - 20e-9, 0, None)
    gate = np.where(time < 220e-9, 3.3 * np.exp(-after_on / gate_off),
                    3.3 * (1 - np.exp(-(time - 220e-9) / gate_on)))

    def end(tau):
        return np.where(time < 220e-9, level * (1 - np.exp(-after_on / tau)), level * np.exp(-(time - 220e-9) / tau))

    write(folder / "shunt.txt", ["time", "vcontrol", "vgate", "vdrain", "vsource", "vhigh"],
          np.column_stack([time, control, gate, end(drain_tau), end(source_tau), 3.3 * np.ones_like(time)]))


def test_gate_settling_is_the_slower_edge(tmp_path):
    from meas.__main__ import gate_drive
    # within 1 % of vddh: tau ln(100), on whichever edge is slower, in both orders
    for tau_on, tau_off in ((15e-9, 10e-9), (10e-9, 15e-9)):
        write_gates(tmp_path, tau_on, tau_off)
        figures = gate_drive(tmp_path)
        assert figures["tx_settle_ns"] == pytest.approx(15 * np.log(100), abs=0.2)
        assert figures["guard_settle_ns"] == pytest.approx(6 * np.log(100), abs=0.2)
        assert figures["high_fraction"] == pytest.approx(1.0, abs=1e-4)


def test_gate_settling_stops_at_the_shunt_edge(tmp_path):
    from meas.__main__ import gate_drive, read
    # in the sequencer's order shunt_off falls at 150 ns, before tx_on at 220 ns, and kicks M_T's gate 0.1 V
    # there; the rising edge's settling is judged up to the shunt's edge, so the kick does not count
    write_gates(tmp_path, 15e-9, 10e-9)
    gates = read(tmp_path / "gates.txt", "time", "vcontrol", "vswitch", "vseries1", "vseries2", "vshunt1", "vshunt2",
                 "vhigh")
    time = gates["time"]
    kicked = gates["vswitch"] - 0.1 * ((time > 150e-9) & (time < 160e-9))
    write(tmp_path / "gates.txt", ["time", "vcontrol", "vswitch", "vseries1", "vseries2", "vshunt1", "vshunt2", "vhigh"],
          np.column_stack([time, gates["vcontrol"], kicked, gates["vseries1"], gates["vseries2"], gates["vshunt1"],
                           gates["vshunt2"], gates["vhigh"]]))
    write_shunt(tmp_path, time, 1.8 * ((time > 20e-9) & (time < 150e-9)))
    assert gate_drive(tmp_path)["tx_settle_ns"] == pytest.approx(15 * np.log(100), abs=0.2)
    # with shunt_off falling together with tx_on, the same kick is inside the span and counts
    write_shunt(tmp_path, time, gates["vcontrol"])
    assert gate_drive(tmp_path)["tx_settle_ns"] > 135


def test_shunt_gate_and_bias_settling(tmp_path):
    from meas.__main__ import gate_drive
    # gate within 1 % of vddh: tau ln(100) on each edge; bias and drain within 10 %: tau ln(10) of the slower
    # end, in both orders
    time = np.arange(0, 420e-9, 50e-12)
    control = 1.8 * ((time > 20e-9) & (time < 220e-9))
    write_gates(tmp_path, 15e-9, 10e-9)
    for drain_tau, source_tau in ((20e-9, 10e-9), (10e-9, 20e-9)):
        write_shunt(tmp_path, time, control, drain_tau=drain_tau, source_tau=source_tau)
        figures = gate_drive(tmp_path)
        assert figures["shunt_off_ns"] == pytest.approx(5 * np.log(100), abs=0.2)
        assert figures["shunt_on_ns"] == pytest.approx(8 * np.log(100), abs=0.2)
        assert figures["shunt_bias_ns"] == pytest.approx(20 * np.log(10), abs=0.2)
        assert figures["shunt_drain_ns"] == pytest.approx(20 * np.log(10), abs=0.2)
        assert figures["shunt_bias_fraction"] == pytest.approx(2.6 / 3.3, abs=1e-3)


def test_shunt_record_is_needed(tmp_path):
    from meas.__main__ import gate_drive
    write_gates(tmp_path, 15e-9, 10e-9)
    (tmp_path / "shunt.txt").unlink()
    with pytest.raises(DataError, match="shunt.txt: no such file"):
        gate_drive(tmp_path)


def test_gate_settling_is_to_the_driven_level(tmp_path):
    from meas.__main__ import gate_drive
    # a gate that rises only to 1.62 V, or never moves, settles quickly to its own level but never to vddh:
    # it reads the whole 200 ns half
    time = np.linspace(0, 420e-9, 8401)
    control = np.where((time > 20e-9) & (time < 220e-9), 1.8, 0.0)
    good = np.where(time < 220e-9, 3.3 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9)) * (time >= 20e-9),
                    3.3 * np.exp(-(time - 220e-9) / 10e-9))
    for stuck in (good * 1.62 / 3.3, np.zeros_like(time)):
        write(tmp_path / "gates.txt", ["time", "vcontrol", "vswitch", "vseries1", "vseries2", "vshunt1", "vshunt2", "vhigh"],
              np.column_stack([time, control, stuck, good, good, good, good, 3.3 * np.ones_like(time)]))
        write_shunt(tmp_path, time, control)
        figures = gate_drive(tmp_path)
        assert figures["tx_settle_ns"] == pytest.approx(200, abs=0.1)
        assert figures["guard_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.2)


def test_gate_settling_needs_every_gate(tmp_path):
    from meas.__main__ import gate_drive
    write(tmp_path / "gates.txt", ["time", "vcontrol", "vswitch"], [[0, 0, 0], [1e-9, 1.8, 3.3]])
    with pytest.raises(DataError, match="no vector vseries1"):
        gate_drive(tmp_path)
