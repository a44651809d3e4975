"""Model bench runs: the transistors' block runs at one corner, the fit, and the compiled model's runs."""

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import fit, rf
from .ngdata import DataError, read

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# every deck sweeps "lin 1001 1e9 5e9", which holds 2.40, 2.44 and 2.484 GHz
SWEEP = np.linspace(1e9, 5e9, 1001)
FAILED = re.compile(r"error|timestep too small|interrupted", re.IGNORECASE)

# TX levels of the transistors: the specification's +20 dBm, then 2 dB steps from +28 dBm until the gain has
# dropped 1 dB, then the level between the last two
TX_REFERENCE_DBM = 20.0
TX_FIRST_DBM, TX_STEP_DB, TX_LAST_DBM = 28.0, 2.0, 40.0

# Rapp smoothness tried by the compression fit, each on its own sweep at v_sat = 1 V
RAPP_GRID = (1.0, 2.0, 3.0, 4.0, 6.0, 10.0, 16.0, 25.0)
GRID_DBM = np.arange(10.0, 46.0, 1.0)

# the model's own power sweep, and the levels that make its figures
MODEL_DBM = np.arange(-10.0, 40.5, 0.5)


class Corner:
    """One corner's run folder, temperature and supply, and the header and netlist that signoff gives it."""

    def __init__(self, folder, name, temp, vdd, header=None, netlist=None, startup=None):
        self.folder, self.name, self.temp, self.vdd = Path(folder), name, float(temp), float(vdd)
        self.header, self.netlist = header, netlist
        # folder of the .spiceinit that loads the compiled model; signoff's own when None
        self.startup = startup

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise DataError(f"{', '.join(missing)} not set; the model bench runs under signoff")
        return cls(environ["SIGNOFF_DIR"], environ["SIGNOFF_CORNER"], environ["SIGNOFF_TEMP"], environ["SIGNOFF_VDD"],
                   Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]))


def ngspice(folder, name, text, startup=None):
    """Run one deck in its folder; any error, early stop or error line in the log fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(startup)) if startup else None
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=environ)
    if done.returncode != 0 or FAILED.search(log.read_text(errors="replace")):
        raise DataError(f"ngspice failed on {folder / name}.sp; see {log}")


def transistor_deck(corner, body, lines=""):
    return (f"* model bench, {body} at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n"
            f"{lines}.include {BENCHES / body}\n.end\n")


def same_sweep(frequency):
    if len(frequency) != len(SWEEP) or not np.allclose(frequency, SWEEP, rtol=1e-9):
        raise DataError("a run's frequencies differ from the 1 to 5 GHz sweep of 1001 points")


def small_signal(rx, tx, noise):
    """Responses of both modes against a unit EMF, and the RX input noise, from the decks' tables."""
    for table in (rx, tx, noise):
        same_sweep(table["frequency"])
    return ({"rx_gain": rx["vout"] / 0.5, "s11": rf.s11_from_port(rx["vport"], 1.0), "rx_tx": rx["vtx"] / 0.5,
             "tx_gain": tx["vload"] / 0.5, "tx_gate": tx["vgate"] / 0.5}, noise["inoise_spectrum"])


def band_figures(frequency, response, inoise, temp_c):
    """The specification's small-signal figures of one set of responses, each the worst in band."""
    band = lambda values, sense: rf.worst(rf.in_band(frequency, values), sense)
    gain = rf.db(response["rx_gain"])
    return {"rx_gain_db": rf.at(frequency, gain), "rx_gain_min_db": band(gain, "min"),
            "nf_db": band(rf.noise_figure_db(inoise, rf.Z0, temp_c), "max"),
            "s11_db": band(rf.db(response["s11"]), "max"), "tx_il_db": band(-rf.db(response["tx_gain"]), "max"),
            "tx_isolation_db": band(-rf.db(response["tx_gate"]), "min"),
            "rx_tx_isolation_db": band(-rf.db(response["rx_tx"]), "min")}


def transistor_level(corner, dbm):
    folder = corner.folder / f"compression_{dbm:g}dbm"
    ngspice(folder, "compression", transistor_deck(corner, "model_compression.sp",
                                                   f".param pa_emf={fit.emf_for_dbm(dbm):.9g}\n"))
    small = read(folder / "small.txt", "frequency", "vload")
    large = read(folder / "large.txt", "time", "vload", "vemf")
    small_db = rf.gain_db(rf.at(small["frequency"], small["vload"]), 1.0)
    return small_db - rf.tone_gain_db(large["time"], large["vload"], large["vemf"])


def transistor_compression(corner):
    """{input dBm: gain drop dB} of the transistors' TX path at 2.44 GHz."""
    drops = {TX_REFERENCE_DBM: transistor_level(corner, TX_REFERENCE_DBM)}
    level = TX_FIRST_DBM
    while True:
        drops[level] = transistor_level(corner, level)
        if drops[level] >= 1.0:
            break
        level += TX_STEP_DB
        if level > TX_LAST_DBM:
            raise DataError(f"the transistors' TX gain has not dropped 1 dB by {TX_LAST_DBM:g} dBm")
    if level > TX_FIRST_DBM:
        middle = level - TX_STEP_DB / 2
        drops[middle] = transistor_level(corner, middle)
    return dict(sorted(drops.items()))


def enable_taus(folder):
    """Time constants of the bias and of the LNA enable from the wake run, each 1 % settling over ln 100."""
    data = read(folder / "wake.txt", "time", "vbias_en", "vlna_en", "vbias", "im1")
    time = data["time"]
    bias_edge = rf.crossing(time, data["vbias_en"], 0.5 * np.max(data["vbias_en"]))
    lna_edge = rf.crossing(time, data["vlna_en"], 0.5 * np.max(data["vlna_en"]))
    if bias_edge is None or lna_edge is None or lna_edge <= bias_edge:
        raise DataError("the wake record lacks the bias_en edge followed by the lna_en edge")

    def settle(values, start, stop):
        final = rf.at_time(time, values, stop)
        if not final > 0:
            raise DataError(f"the level after the edge at {start * 1e9:.4g} ns is {final:g}, not positive")
        settled = rf.level_settle_time(time, values, final, 0.01 * final, start, stop)
        # settled in the last tenth of the window is no settling at all
        if settled > stop - 0.1 * (stop - start):
            raise DataError(f"no 1 % settling after the edge at {start * 1e9:.4g} ns")
        return settled - start

    return {"tau_bias": fit.settle_tau(settle(data["vbias"], bias_edge, lna_edge)),
            "tau_lna": fit.settle_tau(settle(data["im1"], lna_edge, time[-1]))}


# compiled model

RX_CONTROLS = "low low low high high"
TX_CONTROLS = "high high high high low"


def instance(name, controls, params, corner):
    """One model instance with its RF nodes named after it; controls are the nets of tx_on, shunt_off, guard, bias_en,
    lna_en."""
    values = " ".join(f"{key}={value:.9g}" for key, value in {"vdd": corner.vdd, **fit.FIXED, **params}.items())
    return (f"n{name} ant_{name} tx_{name} out_{name} 0 {controls} {name}_tx_state {name}_shunt_state "
            f"{name}_guard_state {name}_rx_state shivra {values}")


def model_rx(params, corner):
    return [instance("rx", RX_CONTROLS, params, corner), "vant_rx source_rx 0 dc 0 ac 1",
            "rant_rx source_rx board_rx 50", "xbond_rx board_rx ant_rx bondwire", "xpa_rx tx_rx pa_off",
            "xmixer_rx out_rx mixer"]


def model_tx(name, params, corner, emf=None):
    """A TX-mode instance fed by the PA's 50 ohm, with the +-emf tone ramped in 3 ns if emf is given."""
    lines = [instance(name, TX_CONTROLS, params, corner), f"vsmall_{name} small_{name} 0 dc 0 ac 1",
             f"rpa_{name} source_{name} tx_{name} 50", f"xbond_{name} board_{name} ant_{name} bondwire",
             f"rant_{name} board_{name} 0 50", f"xmixer_{name} out_{name} mixer"]
    if emf is None:
        lines.append(f"vtone_{name} source_{name} small_{name} 0")
    else:
        lines.append(f"btone_{name} source_{name} small_{name} v = {emf:.9g} * min(time / 3n, 1) * sin(2 * pi * 2.44e9 * time)")
    return lines


def model_deck(corner, title, lines, control):
    return "\n".join([f"* model bench, {title} at {corner.name}", f".include {BENCHES / 'fixtures.sp'}",
                      f".temp {corner.temp:g}", ".model shivra shivra_model", f"vhigh high 0 {corner.vdd:g}",
                      "vlow low 0 0", *lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end", ""])


def run_compression(corner, folder, name, cases):
    """{case name: (small-signal gain dB, tone gain dB)} of compiled-model TX instances at their levels.

    cases are (name, params, dBm).
    """
    lines = []
    for case, params, dbm in cases:
        lines += model_tx(case, params, corner, emf=float(fit.emf_for_dbm(dbm)))
    loads = [f"v(board_{case})" for case, _, _ in cases]
    sources = [f"v(source_{case})" for case, _, _ in cases]
    # the model settles within a few ns, so 10 cycles after a 3 ns ramp are enough
    control = ["ac lin 1 2.44e9 2.44e9", f"wrdata small.txt {' '.join(loads)}", f"save {' '.join(loads + sources)}",
               "tran 5p 13n 0 4.9871p", f"wrdata large.txt {' '.join(loads + sources)}"]
    ngspice(folder, name, model_deck(corner, name, lines, control), corner.startup)
    small = read(folder / "small.txt", "frequency", *loads)
    large = read(folder / "large.txt", "time", *loads, *sources)
    return {case: (rf.gain_db(small[load][0], 1.0), rf.tone_gain_db(large["time"], large[load], large[source]))
            for (case, _, _), load, source in zip(cases, loads, sources)}


def drops_of(gains):
    return {case: small - large for case, (small, large) in gains.items()}


def fit_compression(corner, params, drops):
    """Rapp smoothness and saturation voltage of M_T's channel from the transistors' drops {dBm: dB}.

    Each smoothness of the grid is swept at v_sat = 1 V. Scaling v_sat by k scales every voltage of the
    model by k, so its 1 dB point moves by 20 log k: v_sat puts the model's point on the transistors'.
    The smoothness is the one whose shifted curve lies closest to the transistors' drops.
    """
    powers = np.array(list(drops))
    measured = np.array(list(drops.values()))
    target = fit.compression_point(powers, measured)
    if target is None:
        raise DataError("the transistors' drops never reach 1 dB")
    cases = [(f"r{i}_{j}", {**params, "rapp": rapp, "v_sat": 1.0}, dbm)
             for i, rapp in enumerate(RAPP_GRID) for j, dbm in enumerate(GRID_DBM)]
    swept = drops_of(run_compression(corner, corner.folder / "model_rapp", "model_rapp", cases))
    # points of the transistors' knee, where the shape shows
    used = (measured >= 0.02) & (measured <= 4.0)
    best = None
    for i, rapp in enumerate(RAPP_GRID):
        curve = np.array([swept[f"r{i}_{j}"] for j in range(len(GRID_DBM))])
        point = fit.compression_point(GRID_DBM, curve)
        if point is None:
            continue
        shifted = np.interp(powers[used] - (target - point), GRID_DBM, curve)
        error = float(np.sum((shifted - measured[used]) ** 2))
        if best is None or error < best[0]:
            best = (error, rapp, point)
    if best is None:
        raise DataError(f"no Rapp smoothness of the grid compresses 1 dB within {GRID_DBM[0]:g} to {GRID_DBM[-1]:g} dBm at v_sat = 1 V")
    _, rapp, point = best
    return {"rapp": rapp, "v_sat": 10 ** ((target - point) / 20)}, target


def run_model(corner, params, folder, name="model_check", dbm=MODEL_DBM):
    """Compiled model over 1 to 5 GHz in both modes, its RX noise, and its TX gain at each level of dbm."""
    lines = model_rx(params, corner) + model_tx("tx", params, corner)
    sweep = "lin 1001 1e9 5e9"
    control = [f"ac {sweep}", "let vport = v(board_rx)", "let vout = v(out_rx)", "let vtx = v(tx_rx)",
               "wrdata rx_ac.txt vport vout vtx", "let vload = v(board_tx)", "let vgate = v(ntx#gate)",
               "wrdata tx_ac.txt vload vgate", f"noise v(out_rx) vant_rx {sweep}", "setplot noise1",
               "wrdata rx_noise.txt inoise_spectrum"]
    ngspice(folder, name, model_deck(corner, name, lines, control), corner.startup)
    response, inoise = small_signal(read(folder / "rx_ac.txt", "frequency", "vport", "vout", "vtx"),
                                    read(folder / "tx_ac.txt", "frequency", "vload", "vgate"),
                                    read(folder / "rx_noise.txt", "frequency", "inoise_spectrum"))
    cases = [(f"p{j}", params, level) for j, level in enumerate(dbm)]
    gains = run_compression(corner, folder / "power", "model_power", cases)
    return response, inoise, np.array([gains[case] for case, _, _ in cases])


def save(folder, corner, params, transistor, model):
    record = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd, "params": {**fit.FIXED, **params},
              "transistor": transistor, "model": model}
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")


def bench(corner):
    """Figures of the model bench at one corner, in printing order."""
    folder = corner.folder

    # transistors
    ngspice(folder / "rx", "rx", transistor_deck(corner, "model_rx.sp"))
    ngspice(folder / "tx", "tx", transistor_deck(corner, "model_tx.sp"))
    ngspice(folder / "gates", "gates", transistor_deck(corner, "gate_edges.sp"))
    ngspice(folder / "wake", "wake", transistor_deck(corner, "model_wake.sp"))
    measured, measured_noise = small_signal(read(folder / "rx" / "rx_ac.txt", "frequency", "vport", "vout", "vtx"),
                                            read(folder / "tx" / "tx_ac.txt", "frequency", "vload", "vgate"),
                                            read(folder / "rx" / "rx_noise.txt", "frequency", "inoise_spectrum"))
    drops = transistor_compression(corner)

    # fit
    from .__main__ import gate_drive
    gates = gate_drive(folder / "gates")
    params = fit.fit_small_signal(SWEEP, measured, corner.temp)
    params["gamma"] = fit.fit_gamma(SWEEP, params, measured_noise, corner.temp)
    params.update(tau_tx=fit.settle_tau(gates["tx_settle_ns"] * 1e-9),
                  tau_sh_off=fit.settle_tau(max(gates["shunt_off_ns"], gates["shunt_bias_ns"]) * 1e-9),
                  tau_sh_on=fit.settle_tau(max(gates["shunt_on_ns"], gates["shunt_drain_ns"]) * 1e-9),
                  tau_guard=fit.settle_tau(gates["guard_settle_ns"] * 1e-9), **enable_taus(folder / "wake"))
    compression, transistor_p1db = fit_compression(corner, params, drops)
    params.update(compression)

    # compiled model against the transistors
    response, inoise, gains = run_model(corner, params, folder / "model")
    model_drops = gains[:, 0] - gains[:, 1]
    model = band_figures(SWEEP, response, inoise, corner.temp)
    transistor = band_figures(SWEEP, measured, measured_noise, corner.temp)
    p1db = fit.compression_point(MODEL_DBM, model_drops)
    if p1db is None:
        raise DataError(f"the model's TX gain has not dropped 1 dB by {MODEL_DBM[-1]:g} dBm")
    model.update(p1db_dbm=p1db, gain_drop_20dbm_db=float(np.interp(20.0, MODEL_DBM, model_drops)))
    transistor.update(p1db_dbm=transistor_p1db, gain_drop_20dbm_db=drops[TX_REFERENCE_DBM])
    save(folder, corner, params, {**transistor, "drops": {f"{k:g}": v for k, v in drops.items()}}, model)

    gain_error = abs(model["rx_gain_db"] - transistor["rx_gain_db"])
    fit_rms = float(np.sqrt(np.mean((rf.db(response["rx_gain"]) - rf.db(measured["rx_gain"])) ** 2)))
    figures = {"rx_gain_error_db": gain_error, "rx_gain_rms_error_db": fit_rms, **model}
    figures.update({f"transistor_{name}": value for name, value in transistor.items()})
    for name, value in params.items():
        if name.startswith("tau_"):
            figures[f"{name}_ns"] = value * 1e9
        elif name in ("gamma", "rapp"):
            figures[name] = value
        elif name == "v_sat":
            figures["v_sat_v"] = value
        else:
            figures[fit.printed_name(name)] = fit.printed_value(name, value)
    return figures
