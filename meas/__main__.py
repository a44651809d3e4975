"""Figures of one bench, from the tables its deck wrote: python3 -m meas BENCH [--dir DIR]."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import flow, rf, sequencer, stress
from .ngdata import DataError, read

FIGURES = {}


def bench(function):
    FIGURES[function.__name__] = function
    return function


def temperature():
    if "SIGNOFF_TEMP" not in os.environ:
        raise DataError("SIGNOFF_TEMP is not set, so the source can't be referred to 290 K")
    return float(os.environ["SIGNOFF_TEMP"])


@bench
def rx_nf(folder):
    data = read(folder / "noise.txt", "frequency", "inoise_spectrum")
    nf = rf.noise_figure_db(data["inoise_spectrum"], rf.Z0, temperature())
    return {"nf_db": rf.worst(rf.in_band(data["frequency"], nf), "max"),
            "nf_center_db": rf.at(data["frequency"], nf)}


@bench
def rx_s11(folder):
    data = read(folder / "s11.txt", "frequency", "vport")
    s11 = rf.db(rf.s11_from_port(data["vport"], 1.0))
    node = read(folder / "nodeb.txt", "frequency", "ynodeb")
    capacitance = rf.at(node["frequency"], node["ynodeb"]).imag / (2 * np.pi * rf.CARRIER)
    return {"s11_db": rf.worst(rf.in_band(data["frequency"], s11), "max"), "nodeb_pf": capacitance * 1e12}


@bench
def rx_stability(folder):
    first = read(folder / "port1.txt", "frequency", "v1", "v2")
    second = read(folder / "port2.txt", "frequency", "v1", "v2")
    if not np.array_equal(first["frequency"], second["frequency"]):
        raise DataError("the two port runs have different sweeps")
    s = rf.s_from_runs(first["v1"], first["v2"], second["v1"], second["v2"], 1.0)
    mu = rf.mu_factor(rf.two_port(first["frequency"], *s))
    return {"mu_min": rf.worst(mu, "min"), "mu_at_min_ghz": first["frequency"][np.argmin(mu)] / 1e9}


@bench
def rx_gain(folder):
    data = read(folder / "gain.txt", "frequency", "vout")
    gain = rf.gain_db(data["vout"], 1.0)
    return {"gain_db": rf.at(data["frequency"], gain), "gain_band_db": rf.worst(rf.in_band(data["frequency"], gain), "min")}


@bench
def tx_il(folder):
    data = read(folder / "il.txt", "frequency", "vload")
    loss = -rf.gain_db(data["vload"], 1.0)
    return {"il_db": rf.worst(rf.in_band(data["frequency"], loss), "max"), "il_center_db": rf.at(data["frequency"], loss)}


@bench
def tx_switch_il(folder):
    data = read(folder / "il.txt", "frequency", "vload")
    loss = -rf.gain_db(data["vload"], 1.0)
    return {"il_db": rf.at(data["frequency"], loss), "il_band_db": rf.worst(rf.in_band(data["frequency"], loss), "max")}


@bench
def tx_isolation(folder):
    data = read(folder / "iso.txt", "frequency", "vgate")
    isolation = -rf.gain_db(data["vgate"], 1.0)
    return {"iso_db": rf.worst(rf.in_band(data["frequency"], isolation), "min")}


@bench
def rx_switch_isolation(folder):
    data = read(folder / "iso.txt", "frequency", "vnodeb")
    isolation = -rf.gain_db(data["vnodeb"], 1.0)
    return {"iso_db": rf.worst(rf.in_band(data["frequency"], isolation), "min"),
            "iso_center_db": rf.at(data["frequency"], isolation)}


@bench
def tx_switch_isolation(folder):
    data = read(folder / "iso.txt", "frequency", "vtx")
    isolation = -rf.gain_db(data["vtx"], 1.0)
    return {"iso_db": rf.at(data["frequency"], isolation), "iso_band_db": rf.worst(rf.in_band(data["frequency"], isolation), "min")}


@bench
def rx_tx_isolation(folder):
    data = read(folder / "iso.txt", "frequency", "vtx")
    # the PA-off termination is 50 ohm in parallel with a capacitor, so its power is |v|^2 / 2 Z0
    isolation = -rf.gain_db(data["vtx"], 1.0)
    return {"iso_db": rf.worst(rf.in_band(data["frequency"], isolation), "min")}


@bench
def tx_compression(folder):
    small = read(folder / "small.txt", "frequency", "vload")
    large = read(folder / "large.txt", "time", "vload", "vemf", "vbody", "vant", "vsd", "vdnw")
    small_db = rf.gain_db(rf.at(small["frequency"], small["vload"]), 1.0)
    large_db = rf.tone_gain_db(large["time"], large["vload"], large["vemf"])
    forward = np.maximum(large["vbody"] - large["vant"], large["vbody"] - large["vsd"])
    return {"gain_drop_db": small_db - large_db, "gain_small_db": small_db, "gain_large_db": large_db,
            "body_forward_v": np.max(forward), "dnw_min_v": np.min(large["vdnw"])}


def control_edges(time, control, what):
    """The rising control edge and the falling one after it, at half the control's swing."""
    half = 0.5 * np.max(control)
    on = rf.crossing(time, control, half)
    off = rf.crossing(time, control, half, rising=False, after=on)
    if None in (on, off):
        raise DataError(f"{what} lacks the control edges")
    return on, off


def gate_settle(time, gate, high, on, first, off):
    """Settling of a switch gate after each control edge, within 1 % of vddh (high, the supply's waveform): to
    vddh after the rising edge on, up to first, and to 0 V after the falling edge off, up to the record's end.
    A gate that never gets there reads the whole span."""
    tolerance = 0.01 * np.min(high)
    return (rf.level_settle_time(time, gate, high, tolerance, on, first) - on,
            rf.level_settle_time(time, gate, 0.0, tolerance, off, time[-1]) - off)


@bench
def gate_drive(folder):
    guard = ("vseries1", "vseries2", "vshunt1", "vshunt2")
    data = read(folder / "gates.txt", "time", "vcontrol", "vswitch", *guard, "vhigh")
    time = data["time"]
    on, off = control_edges(time, data["vcontrol"], "the record")
    shunt = read(folder / "shunt.txt", "time", "vcontrol", "vgate", "vdrain", "vsource", "vhigh")
    shunt_on, shunt_off = control_edges(shunt["time"], shunt["vcontrol"], "the shunt record")
    # each gate within 1 % of vddh of the level that its driver should give: vddh after the rising control
    # edge, up to the next edge of any control (in the sequencer's order shunt_off falls first, and the shunt's
    # turn-on moves M_T's gate), and 0 V after the falling one; a gate that never gets there reads the whole span
    first = min(off, shunt_off)
    settle = {name: max(gate_settle(time, data[name], data["vhigh"], on, first, off)) for name in ("vswitch", *guard)}
    high = min(rf.at_time(time, data[name], off) / rf.at_time(time, data["vhigh"], off) for name in settle)
    figures = {"tx_settle_ns": settle["vswitch"] * 1e9, "guard_settle_ns": max(settle[name] for name in guard) * 1e9,
               "high_fraction": high}
    return {**figures, **shunt_drive(shunt, shunt_on, shunt_off)}


@bench
def gate_driver_settle(folder):
    """M_T's gate on the gate driver alone, in the sequencer's order: the rising edge is judged up to shunt_off's
    falling edge, whose turn-on of the shunt moves the gate."""
    data = read(folder / "gate.txt", "time", "vcontrol", "vshunt_control", "vswitch", "vhigh")
    time = data["time"]
    on, off = control_edges(time, data["vcontrol"], "the record")
    shunt_off = control_edges(time, data["vshunt_control"], "the shunt control")[1]
    rise, fall = gate_settle(time, data["vswitch"], data["vhigh"], on, min(off, shunt_off), off)
    return {"settle_ns": max(rise, fall) * 1e9, "rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


def shunt_drive(data, on, off):
    """The TX shunt's gate against the inverted control, and both its ends rising to their TX bias, from the
    shunt record and its control edges.

    The shunt is off once its gate stays within 1 % of vddh of 0 V after the rising control edge, and on once
    it stays within 1 % of vddh after the falling one. The bias has settled once drain and source both stay
    within 10 % of the source's level at the falling edge, which the driver's divider sets: at the slow corner
    the shunt holds the largest stated TX swing with its ends at 87 % of that level. The ends have drained once
    both stay within 10 % of that level of 0 V after the falling edge.
    """
    time = data["time"]
    tolerance = 0.01 * np.min(data["vhigh"])
    shunt_off = rf.level_settle_time(time, data["vgate"], 0.0, tolerance, on, off) - on
    shunt_on = rf.level_settle_time(time, data["vgate"], data["vhigh"], tolerance, off, time[-1]) - off
    level = rf.at_time(time, data["vsource"], off)
    bias = max(rf.level_settle_time(time, data[name], level, 0.1 * level, on, off) - on for name in ("vdrain", "vsource"))
    # back to RX: both ends within 10 % of that level of 0 V, so that little of C_SD's charge is left for sd
    drain = max(rf.level_settle_time(time, data[name], 0.0, 0.1 * level, off, time[-1]) - off
                for name in ("vdrain", "vsource"))
    return {"shunt_off_ns": shunt_off * 1e9, "shunt_on_ns": shunt_on * 1e9, "shunt_bias_ns": bias * 1e9,
            "shunt_drain_ns": drain * 1e9, "shunt_bias_fraction": level / rf.at_time(time, data["vhigh"], off)}


@bench
def tx_stress(folder):
    return stress.stress(stress.cases(folder, "case_*.raw"), load="lload")


@bench
def switch_stress(folder):
    """The rows' cases (mode changes, power-up in the stated orders), then the reset in TX apart as reset_*."""
    records = stress.cases(folder, "case_*.raw")
    if len(records) != 4:
        raise DataError(f"{folder}: {len(records)} switch_stress records, not 4")
    figures = stress.stress(records[:3])
    figures.update({f"reset_{name}": value for name, value in stress.stress(records[3:]).items() if name != "drift_v"})
    return figures


@bench
def rx_blocker(folder):
    return stress.stress([(folder / "blocker.raw", folder / "run.log")])


def settled_mean(time, values):
    """Time average of values over the last fifth of the run."""
    window = time >= time[-1] - 0.2 * (time[-1] - time[0])
    if np.count_nonzero(window) < 2:
        raise DataError("the run holds fewer than two points in its last fifth")
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def supply(folder):
    """Means over the last fifth of the run of vdd, vddh and iref currents together and of M1's current, and the iref pin's peak."""
    data = read(folder / "supply.txt", "time", "ivdd", "ivddh", "iiref", "viref_pin", "im1")
    time = data["time"]
    return (settled_mean(time, data["ivdd"] + data["ivddh"] + data["iiref"]), settled_mean(time, data["im1"]),
            np.max(data["viref_pin"]))


@bench
def rx_current(folder):
    current, m1, _ = supply(folder)
    return {"idd_ma": current * 1e3, "m1_ma": m1 * 1e3}


@bench
def pd_front_end(folder):
    current, _, pin = supply(folder)
    return {"idd_ua": current * 1e6, "iref_pin_v": pin}


@bench
def pd_current(folder):
    """The front-end's power-down current, the routed sequencer's with its clock stopped and the bound of the
    sequencer's junctions, and their sum, which is the macro's."""
    analog, _, pin = supply(folder)
    logic = idle_logic(folder)
    junctions = read(folder / "junctions.txt", "time", "in", "ip")
    bound = junctions["in"][-1] + junctions["ip"][-1]
    if bound < 0:
        raise DataError("the junction bound's diodes carry a negative current, so they are not reverse biased")
    running = clocked_logic(folder)
    # the clock may stop at either level or run on into the closed gate, so the macro's figure takes the worst
    idle = max(logic["low"], logic["high"], running)
    return {"idd_ua": (analog + idle + bound) * 1e6, "idd_analog_ua": analog * 1e6, "idd_logic_ua": idle * 1e6,
            "idd_logic_clock_low_ua": logic["low"] * 1e6, "idd_logic_clock_high_ua": logic["high"] * 1e6,
            "idd_logic_clock_running_ua": running * 1e6, "logic_junction_bound_ua": bound * 1e6,
            "idd_logic_drift_ua": max(logic["low_drift"], logic["high_drift"]) * 1e6, "iref_pin_v": pin}


def logic_record(folder, name):
    data = read(folder / name, "time", "idd", "vclock", "vbias_en", "vguard", "vready")
    return data, np.max(data["vclock"])


def logic_levels(data, keep, what):
    """The outputs at their power-down levels (bias_en and ready low, guard high) over the part kept."""
    half = 0.5 * np.max(data["vclock"])
    if (np.max(data["vbias_en"][keep]) > half or np.max(data["vready"][keep]) > half
            or np.min(data["vguard"][keep]) < half):
        raise DataError(f"the outputs leave their power-down levels {what}")


def window_mean(data, start, end):
    time = data["time"]
    keep = (time >= start) & (time <= end)
    if np.count_nonzero(keep) < 2:
        raise DataError("a window of the logic record holds fewer than two points")
    return np.trapezoid(data["idd"][keep], time[keep]) / (time[keep][-1] - time[keep][0])


def idle_logic(folder):
    """The sequencer's supply current in power-down after a mode change, with the clock stopped low after its
    last fall and then stopped high after one more rise.

    A pause's ends are where the clock crosses 1 % of its swing from the pause's level, so that no edge's
    charge falls inside; each pause's figure is the mean over its last 40 %, with the change between that
    window's halves. The record must show a mode change (bias_en high at some point) and the power-down levels
    from the clock's last fall to its end."""
    data, swing = logic_record(folder, "logic.txt")
    time, clock = data["time"], data["vclock"]
    half = 0.5 * swing
    falling = rf.crossings(time, clock, half, rising=False)
    rising = rf.crossings(time, clock, half, rising=True)
    if len(falling) < 2 or len(rising) < 2:
        raise DataError("the record's clock has too few edges")
    period = np.median(np.diff(falling))
    if rising[-1] < falling[-1]:
        raise DataError("the clock does not stop high after it stops low")
    quiet_falls = rf.crossings(time, clock, 0.01 * swing, rising=False)
    quiet_rises = rf.crossings(time, clock, 0.01 * swing, rising=True)
    quiet_tops = rf.crossings(time, clock, 0.99 * swing, rising=True)
    low = (quiet_falls[quiet_falls >= falling[-1]][0], quiet_rises[quiet_rises <= rising[-1]][-1])
    high = (quiet_tops[quiet_tops >= rising[-1]][0], time[-1])
    for start, end in (low, high):
        if end - start < 10 * period:
            raise DataError("the clock does not stay stopped for ten of its periods, low and then high")
    if np.max(data["vbias_en"]) < half:
        raise DataError("bias_en never rose, so the record holds no mode change")
    logic_levels(data, time >= low[0], "while the clock is stopped")
    figures = {}
    for name, (pause_start, pause_end) in (("low", low), ("high", high)):
        start = pause_end - 0.4 * (pause_end - pause_start)
        middle = 0.5 * (start + pause_end)
        figures[name] = window_mean(data, start, pause_end)
        figures[f"{name}_drift"] = abs(window_mean(data, middle, pause_end) - window_mean(data, start, middle))
    return figures


def clocked_logic(folder):
    """The sequencer's supply current in power-down with the clock running into the closed clock gate: the
    mean over the record's second half, in whole cycles between rising edges, with the power-down levels held
    throughout that half."""
    data, swing = logic_record(folder, "clock.txt")
    time = data["time"]
    rising = rf.crossings(time, data["vclock"], 0.5 * swing, rising=True)
    cycles = rising[rising >= 0.5 * time[-1]]
    if len(cycles) < 3:
        raise DataError("the clock record holds fewer than two whole cycles in its second half")
    logic_levels(data, time >= cycles[0], "with the clock running")
    return window_mean(data, cycles[0], cycles[-1])


@bench
def bias_replica_current(folder):
    """Means over the last fifth of the run of the replica's current and of the two cascode gates."""
    data = read(folder / "replica.txt", "time", "ireplica", "vcasc_v", "vcascode_v")
    time = data["time"]
    window = time >= time[-1] - 0.2 * (time[-1] - time[0])
    if np.count_nonzero(window) < 2:
        raise DataError(f"{folder / 'replica.txt'}: too few points in the settled end of the run")

    def mean(values):
        return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])

    return {"replica_ua": mean(data["ireplica"]) * 1e6, "vcasc_v": mean(data["vcasc_v"]),
            "vcascode_v": mean(data["vcascode_v"])}


@bench
def lna_current(folder):
    """M1's drain current of the LNA alone, the current through L_S over the settled end."""
    data = read(folder / "current.txt", "time", "im1")
    return {"m1_ma": settled_mean(data["time"], data["im1"]) * 1e3}


@bench
def lna_nf(folder):
    """Noise figure of the LNA alone, worst in band and at the carrier, as rx_nf reads the front-end's."""
    return rx_nf(folder)


@bench
def sequence(folder):
    run = read(folder / "sequence.txt", "time", "vout", "vemf", "vgate", "ven", "vtxreq", "vready")
    static = read(folder / "final.txt", "time", "vout", "vemf")
    static_ac = read(folder / "final_ac.txt", "frequency", "vout")
    time, half = run["time"], 0.5 * np.max(run["ven"])
    woken = rf.crossing(time, run["ven"], half)
    to_tx = rf.crossing(time, run["vtxreq"], half)
    to_rx = rf.crossing(time, run["vtxreq"], half, rising=False, after=to_tx)
    if None in (woken, to_tx, to_rx):
        raise DataError("the record lacks the en rise or the tx_req edges")
    ready = {name: rf.crossing(time, run["vready"], half, after=start)
             for name, start in (("rx", woken), ("tx", to_tx), ("rx_again", to_rx))}
    if None in ready.values():
        raise DataError("ready did not rise after every mode change")

    last = (time[-1] - 40 / rf.CARRIER, time[-1])
    if ready["rx_again"] > last[0]:
        raise DataError("the record ends less than 40 cycles after the last ready")
    emf = rf.tone(time, run["vemf"], start=last[0], stop=last[1])
    # the final gain is the static RX front-end's over its last 40 cycles; its .ac gain (unit EMF) is printed beside
    static_last = (static["time"][-1] - 40 / rf.CARRIER, static["time"][-1])
    final_gain = (rf.tone(static["time"], static["vout"], start=static_last[0], stop=static_last[1])
                  / (0.5 * rf.tone(static["time"], static["vemf"], start=static_last[0], stop=static_last[1])))
    ac_gain = np.abs(rf.at(static_ac["frequency"], static_ac["vout"])) / 0.5
    ends, amplitude = rf.envelope(time, run["vout"])
    first_rx = ends <= to_tx
    settled = rf.settle_time(ends[first_rx], amplitude[first_rx] / (0.5 * emf), final_gain, 0.5, woken)
    if settled is None:
        raise DataError("the RX gain did not settle within 0.5 dB of its final value before tx_req")
    gain = rf.gain_db(rf.tone(time, run["vout"], start=last[0], stop=last[1]), emf)

    # accepted time steps per 100 ns in each mode, where the run time goes
    periods = {"pd": (time[0], woken), "rx": (woken, to_tx), "tx": (to_tx, to_rx), "rx_again": (to_rx, time[-1])}
    steps = {f"steps_{name}": 1e-7 * np.count_nonzero((time > start) & (time <= stop)) / (stop - start)
             for name, (start, stop) in periods.items()}
    return {"wake_ns": (settled - woken) * 1e9, "rx_gain_db": gain, "final_gain_db": rf.db(final_gain),
            "gain_offset_db": gain - rf.db(final_gain), "final_gain_ac_db": rf.db(ac_gain),
            "lna_gate_peak_v": np.max(np.abs(run["vgate"])),
            "ready_rx_ns": (ready["rx"] - woken) * 1e9, "ready_tx_ns": (ready["tx"] - to_tx) * 1e9,
            "ready_rx_again_ns": (ready["rx_again"] - to_rx) * 1e9, **steps, **switch_overlap(folder)}


def switch_overlap(folder):
    """The TX shunt and M_T while the PA drives (its envelope above zero): the shunt's largest gate voltage
    above the lower of its drain and source, and the least of M_T's gate drive ahead of R_G."""
    data = read(folder / "switches.txt", "time", "venvelope", "vshunt_gate", "vshunt_drain", "vshunt_source",
                "vtx_drive")
    driving = data["venvelope"] > 0
    if not np.any(driving):
        raise DataError("the PA never drives in the record")
    overdrive = data["vshunt_gate"] - np.minimum(data["vshunt_drain"], data["vshunt_source"])
    return {"shunt_gate_source_max_v": np.max(overdrive[driving]), "tx_drive_min_v": np.min(data["vtx_drive"][driving])}


@bench
def sequencer_flow(folder):
    orfs = [folder / "orfs" / kind / "sky130hd" / "sequencer" / "base" for kind in ("logs", "reports", "results")]
    logs, reports, results = orfs
    drc, antenna = flow.route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    layout = flow.klayout_violations(reports / "6_drc_count.rpt")
    corners, setup, hold = flow.worst_timing(sorted(folder.glob("timing_*.txt")))
    if missing := [name for name in ("slow", "fast") if name not in corners]:
        raise DataError(f"{folder}: corner {', '.join(missing)} was not timed")

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libraries = [path for path in sorted(kit.glob("sky130_fd_sc_hd__*.lib")) if "ccsnoise" not in path.name]
    counts = flow.netlist_cells(results / "6_final.v")
    library, temperature, total, totals = flow.leakage(counts, libraries)
    cells, cell_area = flow.area(counts, kit / "sky130_fd_sc_hd__tt_025C_1v80.lib")

    for corner, (name, corner_setup, corner_hold, electrical) in corners.items():
        print(f"timing at {corner} on {name}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns, "
              f"{electrical} slew, capacitance or fanout violations")
    for name, value in totals.items():
        print(f"leakage on {name.name}: {value:.3f} nW")
    print(f"leakage_nw is the largest at the hottest sky130_fd_sc_hd Liberty, {library.name} ({temperature:g} C), "
          f"summed over the {cells} cells of the routed netlist")
    figures = {"violations": drc + antenna + layout, "route_drc_violations": drc, "antenna_violations": antenna,
               "klayout_drc_violations": layout, "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner, (_, corner_setup, corner_hold, electrical) in corners.items():
        figures[f"setup_slack_{corner}_ns"] = corner_setup
        figures[f"hold_slack_{corner}_ns"] = corner_hold
        figures[f"electrical_violations_{corner}"] = electrical
    figures.update({"cells": cells, "area_um2": cell_area, "leakage_nw": total})
    return figures


@bench
def sequencer_bench(folder):
    return sequencer.bench(folder)


def report(label, measure):
    """Print the figures that measure() returns as "name = value"; an error or a figure that is not finite
    prints why under label and returns 1."""
    try:
        figures = measure()
    except (DataError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{label}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {float(value):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas", description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return report(f"meas {args.bench}", lambda: FIGURES[args.bench](Path(args.dir)))


if __name__ == "__main__":
    sys.exit(main())
