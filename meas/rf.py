"""Small-signal, noise and waveform figures of the RF paths."""

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
BAND = (2.40e9, 2.484e9)
CARRIER = 2.44e9


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def in_band(frequency, values, band=BAND):
    """The values inside the band; the band must hold at least two points."""
    frequency = np.asarray(frequency)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the sweep holds {np.count_nonzero(inside)} points in {band[0]:g} to {band[1]:g} Hz")
    return np.asarray(values)[inside]


def worst(values, sense):
    """The worst of values: the largest for sense 'max' (a limit from above), the least for 'min'."""
    return {"max": np.max, "min": np.min}[sense](values)


def at(frequency, values, where=CARRIER):
    """The value at one frequency of the sweep, which must hold it."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - where)))
    if abs(frequency[index] - where) > 1e-6 * where:
        raise ValueError(f"the sweep has no point at {where:g} Hz")
    return np.asarray(values)[index]


def gain_db(v_out, emf):
    """Voltage gain against the incident voltage, half the source EMF."""
    return db(np.asarray(v_out) / (0.5 * emf))


def s11_from_port(v_port, emf):
    """Reflection at a port fed by an EMF behind Z0, from the port voltage."""
    return 2 * np.asarray(v_port) / emf - 1


def noise_figure_db(inoise, source_ohm, temp_c):
    """Noise figure with the source referred to 290 K.

    inoise is ngspice's input-referred noise (V/sqrt(Hz)) at the source EMF, which holds the source
    resistor's own noise at the simulation temperature.
    """
    source = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    reference = 4 * BOLTZMANN * T0 * source_ohm
    added = np.asarray(inoise) ** 2 - source
    return 10 * np.log10(1 + added / reference)


def two_port(frequency, s11, s21, s12, s22):
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def s_from_runs(v1_run1, v2_run1, v1_run2, v2_run2, emf):
    """S-parameters from two runs, port 1 driven then port 2, each port fed by an EMF behind Z0."""
    return (2 * np.asarray(v1_run1) / emf - 1, 2 * np.asarray(v2_run1) / emf,
            2 * np.asarray(v1_run2) / emf, 2 * np.asarray(v2_run2) / emf - 1)


def mu_factor(network):
    """Edwards-Sinsky mu at port 1: above 1 is unconditionally stable."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def resample(time, values, grid):
    """Values at the grid's times by cubic spline; ngspice repeats a time at breakpoints, so those go first."""
    time, keep = np.unique(np.asarray(time), return_index=True)
    if len(time) < 4:
        raise ValueError("the record holds fewer than four time points")
    return CubicSpline(time, np.asarray(values)[keep])(grid)


def uniform(time, values, step):
    """Values on an even grid of the given step, over the whole record."""
    grid = np.arange(time[0], time[-1], step)
    return grid, resample(time, values, grid)


def phasor(time, values, frequency=CARRIER, start=None, stop=None):
    """Complex amplitude of one tone by DFT over the whole cycles between start and stop, as a cosine phasor."""
    time, values = np.asarray(time), np.asarray(values)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    cycles = int(np.floor((stop - start) * frequency + 1e-6))
    if cycles < 1:
        raise ValueError(f"{stop - start:g} s holds no whole cycle of {frequency:g} Hz")
    step = 1 / (frequency * 64)
    grid = np.arange(0, 64 * cycles) * step + start
    sampled = resample(time, values, grid)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def tone(time, values, frequency=CARRIER, start=None, stop=None):
    """Amplitude of one tone by DFT over the whole cycles between start and stop."""
    return np.abs(phasor(time, values, frequency, start, stop))


def tone_gain_db(time, vout, vemf, cycles=10):
    """Gain over the last whole carrier cycles of a record, output tone against half the EMF's."""
    last = (time[-1] - cycles / CARRIER, time[-1])
    emf = tone(time, vemf, start=last[0], stop=last[1])
    return gain_db(tone(time, vout, start=last[0], stop=last[1]), emf)


def envelope(time, values, frequency=CARRIER, cycles=4, points=64):
    """Tone amplitude over a sliding window of whole cycles, one value each cycle (window end times)."""
    period = 1 / frequency
    step = period / points
    grid, sampled = uniform(np.asarray(time), np.asarray(values), step)
    window = cycles * points
    if len(grid) < window:
        raise ValueError("the record is shorter than one window")
    phasor = sampled * np.exp(-2j * np.pi * frequency * grid)
    total = np.concatenate(([0], np.cumsum(phasor)))
    ends = np.arange(window, len(grid) + 1, points)
    amplitude = 2 * np.abs(total[ends] - total[ends - window]) / window
    return grid[ends - 1] + step, amplitude


def settle_time(time, amplitude, final, band_db, start):
    """First time after start from which the amplitude stays within band_db of final; None if never."""
    time, amplitude = np.asarray(time), np.asarray(amplitude)
    after = time >= start
    if not np.any(after):
        raise ValueError("the envelope holds no point after the start")
    error = np.abs(db(amplitude[after] / final))
    outside = np.nonzero(error > band_db)[0]
    if len(outside) == 0:
        return time[after][0]
    if outside[-1] == len(error) - 1:
        return None
    return time[after][outside[-1] + 1]


def at_time(time, values, when):
    """The waveform's value just before a time, which the record must hold."""
    time = np.asarray(time)
    before = np.nonzero(time <= when)[0]
    if len(before) == 0:
        raise ValueError(f"the record starts after {when:g} s")
    return np.asarray(values)[before[-1]]


def level_settle_time(time, values, target, tolerance, start, stop):
    """First time after start from which the waveform stays within tolerance of target (a number or a waveform
    on the same time points) up to stop. A waveform that is outside at stop never settled, and reads stop."""
    time, values = np.asarray(time), np.asarray(values)
    target = np.broadcast_to(np.asarray(target, dtype=float), values.shape)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("the window holds fewer than two points")
    time, error = time[window], np.abs(values[window] - target[window])
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return time[0]
    return time[min(outside[-1] + 1, len(time) - 1)]


def crossings(time, values, level, rising=None):
    """Times at which values cross level, rising, falling or both (None)."""
    time, values = np.asarray(time), np.asarray(values)
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, values, level, rising=True, after=None):
    """First time the waveform crosses level in the given sense, after a time; None if never."""
    time, values = np.asarray(time), np.asarray(values)
    keep = slice(None) if after is None else time >= after
    found = crossings(time[keep], values[keep], level, rising)
    return found[0] if len(found) else None
