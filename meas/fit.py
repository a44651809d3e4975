"""Small-signal network of the Verilog-A model (model/shivra.va) with the bench models, and its fit."""

import numpy as np
from scipy.optimize import least_squares

from . import rf
from .ngdata import DataError

BOLTZMANN = rf.BOLTZMANN

# the model's fixed parameters: the inductors of spice/frontend.sp, the drawn C_C (31.5 um square of MIM), and
# resistors that set only DC paths
FIXED = {"l_rs": 7.5e-9, "q_rs": 5.0, "l_s": 0.3e-9, "q_s": 10.0, "l_d": 4e-9, "q_d": 10.0, "f_q": 2.44e9,
         "c_c": 1.985e-12, "r_ds": 20e3, "r_d": 10e3, "r_bias": 10e3, "r_sd": 6.3e3}

# fitted parameters, their start (the design values) and their unit for printing
START = {"c_ant": 0.5e-12, "c_s": 15e-12, "r_on": 3.0, "c_off": 0.45e-12, "r_sh": 12.0, "c_sh": 3.6e-12,
         "c_rs": 0.46e-12, "r_rp": 20.0, "c_b": 0.27e-12, "c_gs": 0.4e-12, "gm": 0.1, "r_l": 180.0, "c_out": 0.6e-12}
UNITS = {"c": ("pf", 1e12), "r": ("ohm", 1.0), "g": ("ms", 1e3)}

# bench models of benches/fixtures.sp
BOND_L, BOND_R, PAD_C = 1e-9, 1.533, 150e-15
PA_OFF_R, PA_OFF_C = 50.0, 1e-12
MIXER_C, MIXER_CL, MIXER_R = 1.7e-12, 250e-15, 5e3

NODES = ("board", "ant", "tx", "sd", "shunt", "nodeb", "gate", "src", "rx_out", "mix")
INDEX = {name: number for number, name in enumerate(NODES)}


def printed_name(name):
    unit, _ = UNITS.get(name[0], ("", 1.0))
    return f"{name}_{unit}"


def printed_value(name, value):
    return value * UNITS.get(name[0], ("", 1.0))[1]


class Network:
    """Admittance matrix and noise currents of the model in one mode, at each frequency.

    Elements are (node, node, admittance over the sweep, noise current density over the sweep or None).
    Node None is ground.
    """

    def __init__(self, frequency, params, mode, temp_c):
        self.frequency = np.asarray(frequency, dtype=float)
        self.omega = 2 * np.pi * self.frequency
        self.params = {**FIXED, **START, **params}
        self.mode = mode
        self.kelvin = temp_c + 273.15
        self.elements = []
        self.transconductance = 0.0
        self._build()

    def resistor(self, a, b, ohm, noisy=True):
        conductance = np.full_like(self.omega, 1 / ohm, dtype=complex)
        self.elements.append((a, b, conductance, 4 * BOLTZMANN * self.kelvin / ohm if noisy else None))

    def capacitor(self, a, b, farad):
        self.elements.append((a, b, 1j * self.omega * farad, None))

    def inductor(self, a, b, henry, ohm):
        impedance = ohm + 1j * self.omega * henry
        # series loss noise as a current across the whole branch
        self.elements.append((a, b, 1 / impedance, 4 * BOLTZMANN * self.kelvin * ohm / np.abs(impedance) ** 2))

    def _build(self):
        p = self.params
        s_tx, s_guard, s_rx = {"rx": (0.0, 0.0, 1.0), "tx": (1.0, 1.0, 0.0)}[self.mode]
        loss = lambda henry, q: 2 * np.pi * p["f_q"] * henry / q

        # bench: antenna side and the PA port
        self.inductor("board", "ant", BOND_L, BOND_R)
        self.capacitor("ant", None, PAD_C)
        if self.mode == "rx":
            self.source = "board"
            self.resistor("tx", None, PA_OFF_R)
            self.capacitor("tx", None, PA_OFF_C)
        else:
            self.source = "tx"
            self.resistor("board", None, rf.Z0)
        self.resistor(self.source, None, rf.Z0)
        self.capacitor("rx_out", "mix", MIXER_C)
        self.capacitor("mix", None, MIXER_CL)
        self.resistor("mix", None, MIXER_R)

        # TX path
        self.capacitor("tx", "sd", p["c_s"])
        if s_tx:
            self.resistor("sd", "ant", p["r_on"] / s_tx)
        self.capacitor("sd", "ant", p["c_off"])
        self.resistor("sd", "ant", p["r_ds"])
        if s_tx < 1:
            self.resistor("sd", "shunt", p["r_sh"] / (1 - s_tx))
        self.capacitor("shunt", None, p["c_sh"])
        self.resistor("shunt", None, p["r_sd"])
        self.capacitor("ant", None, p["c_ant"])
        self.resistor("ant", None, p["r_d"])

        # L_RS, guard tank and shunt
        self.inductor("ant", "nodeb", p["l_rs"], loss(p["l_rs"], p["q_rs"]))
        self.capacitor("ant", "nodeb", s_guard * p["c_rs"])
        if s_guard:
            self.resistor("nodeb", None, p["r_rp"] / s_guard)
        self.capacitor("nodeb", None, p["c_b"])

        # LNA
        self.capacitor("nodeb", "gate", p["c_c"])
        self.resistor("gate", None, p["r_bias"])
        self.capacitor("gate", "src", p["c_gs"])
        self.inductor("src", None, p["l_s"], loss(p["l_s"], p["q_s"]))
        self.transconductance = s_rx * p["gm"]
        self.channel_noise = 4 * BOLTZMANN * self.kelvin * p.get("gamma", 0.0) * self.transconductance
        self.resistor("rx_out", None, p["r_l"])
        self.capacitor("rx_out", None, p["c_out"])
        self.inductor("rx_out", None, p["l_d"], loss(p["l_d"], p["q_d"]))

    def matrix(self):
        size = len(NODES)
        y = np.zeros((len(self.omega), size, size), complex)
        for a, b, admittance, _ in self.elements:
            for node, sign in ((a, 1), (b, -1)):
                if node is None:
                    continue
                y[:, INDEX[node], INDEX[node]] += admittance
                other = b if sign == 1 else a
                if other is not None:
                    y[:, INDEX[node], INDEX[other]] -= admittance
        # M1: current gm vgs leaves rx_out and enters src
        gm = self.transconductance
        for node, sign in (("rx_out", 1), ("src", -1)):
            y[:, INDEX[node], INDEX["gate"]] += sign * gm
            y[:, INDEX[node], INDEX["src"]] -= sign * gm
        return y

    def voltages(self, emf=1.0):
        """Node voltages with the source EMF behind Z0 at its port."""
        excitation = np.zeros((len(self.omega), len(NODES)), complex)
        excitation[:, INDEX[self.source]] = emf / rf.Z0
        return np.linalg.solve(self.matrix(), excitation[..., None])[..., 0]

    def input_noise(self, output="rx_out"):
        """Noise at the output referred to the source EMF (V/sqrt(Hz)), as ngspice's inoise_spectrum."""
        y = self.matrix()
        unit = np.zeros((len(self.omega), len(NODES)), complex)
        unit[:, INDEX[output]] = 1.0
        adjoint = np.linalg.solve(np.transpose(y, (0, 2, 1)), unit[..., None])[..., 0]

        def transfer(a, b):
            return (adjoint[:, INDEX[a]] if a else 0) - (adjoint[:, INDEX[b]] if b else 0)

        total = np.zeros(len(self.omega))
        for a, b, _, density in self.elements:
            if density is not None:
                total += np.abs(transfer(a, b)) ** 2 * density
        total += np.abs(transfer("rx_out", "src")) ** 2 * self.channel_noise
        gain = np.abs(self.voltages()[:, INDEX[output]])
        return np.sqrt(total) / gain


def responses(frequency, params, temp_c):
    """The complex responses the fit compares, each against a unit source EMF."""
    rx = Network(frequency, params, "rx", temp_c).voltages()
    tx = Network(frequency, params, "tx", temp_c).voltages()
    return {"rx_gain": rx[:, INDEX["rx_out"]] / 0.5,
            "s11": rf.s11_from_port(rx[:, INDEX["board"]], 1.0),
            "rx_tx": rx[:, INDEX["tx"]] / 0.5,
            "tx_gain": tx[:, INDEX["board"]] / 0.5,
            "tx_gate": tx[:, INDEX["gate"]] / 0.5}


def band_weight(frequency, inside=20.0):
    frequency = np.asarray(frequency)
    return np.where((frequency >= 2.3e9) & (frequency <= 2.6e9), inside, 1.0)


# relative weight of each response in the fit
WEIGHTS = {"rx_gain": 1.0, "s11": 2.0, "rx_tx": 0.5, "tx_gain": 2.0, "tx_gate": 0.3}


def residuals(measured, modelled, weight):
    parts = []
    for name, scale in WEIGHTS.items():
        if name == "s11":
            difference = modelled[name] - measured[name]
        else:
            difference = np.log(modelled[name] / measured[name])
        parts += [scale * weight * difference.real, scale * weight * difference.imag]
    return np.concatenate(parts)


def fit_small_signal(frequency, measured, temp_c, start=None):
    """Fitted parameters of both modes from the transistors' responses (dict of complex arrays on frequency)."""
    if missing := [name for name in WEIGHTS if name not in measured]:
        raise DataError(f"no measured response {', '.join(missing)}")
    frequency = np.asarray(frequency, dtype=float)
    for name in WEIGHTS:
        if len(measured[name]) != len(frequency) or not np.all(np.isfinite(measured[name])):
            raise DataError(f"the measured {name} does not match the sweep or is not finite")
        if name != "s11" and np.any(measured[name] == 0):
            raise DataError(f"the measured {name} holds a zero")
    start = {**START, **(start or {})}
    names = list(START)
    weight = band_weight(frequency)

    def cost(logs):
        params = dict(zip(names, np.exp(logs)))
        return residuals(measured, responses(frequency, params, temp_c), weight)

    initial = np.log([start[name] for name in names])
    # each parameter within a factor of 30 of its design value
    result = least_squares(cost, initial, bounds=(initial - np.log(30), initial + np.log(30)), x_scale=1.0,
                           max_nfev=400 * len(names))
    if not result.success:
        raise DataError(f"the small-signal fit did not converge: {result.message}")
    return dict(zip(names, np.exp(result.x)))


def fit_gamma(frequency, params, measured_inoise, temp_c):
    """Channel noise factor of M1 that makes the model's input noise match, least squares over the band.

    The model's input noise power is linear in gamma: n(gamma) = n0 + gamma (n1 - n0).
    """
    frequency = np.asarray(frequency)
    inside = (frequency >= rf.BAND[0] * (1 - 1e-9)) & (frequency <= rf.BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise DataError("the noise sweep holds fewer than two points in band")
    without = Network(frequency[inside], {**params, "gamma": 0.0}, "rx", temp_c).input_noise() ** 2
    unit = Network(frequency[inside], {**params, "gamma": 1.0}, "rx", temp_c).input_noise() ** 2 - without
    target = np.asarray(measured_inoise)[inside] ** 2 - without
    gamma = float(np.sum(unit * target) / np.sum(unit * unit))
    if not np.isfinite(gamma) or gamma <= 0:
        raise DataError(f"the noise fit gives gamma {gamma:g}: the model's other sources already exceed the transistors' noise")
    return gamma


def settle_tau(settle_seconds):
    """First-order time constant that settles to 1 % in the given time."""
    if not settle_seconds > 0:
        raise DataError(f"settling time {settle_seconds:g} s is not positive")
    return settle_seconds / np.log(100)


def compression_point(power_dbm, drop_db, level=1.0):
    """Input power at which the gain drop first reaches level, by linear interpolation; None if it never does.

    The powers must rise.
    """
    power_dbm, drop_db = np.asarray(power_dbm, float), np.asarray(drop_db, float)
    if len(power_dbm) < 2 or np.any(np.diff(power_dbm) <= 0):
        raise DataError("the power sweep must hold at least two rising levels")
    above = np.nonzero(drop_db >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        raise DataError(f"the gain has dropped {drop_db[0]:.3g} dB already at the first level, {power_dbm[0]:g} dBm")
    p0, p1, d0, d1 = power_dbm[index - 1], power_dbm[index], drop_db[index - 1], drop_db[index]
    return p0 + (level - d0) * (p1 - p0) / (d1 - d0)


def emf_for_dbm(power_dbm):
    """Peak EMF behind Z0 that makes the given available power."""
    return np.sqrt(8 * rf.Z0 * 1e-3 * 10 ** (np.asarray(power_dbm, float) / 10))
