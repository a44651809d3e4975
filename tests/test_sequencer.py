import numpy as np
import pytest

from meas import rf, sequencer
from meas.__main__ import main
from meas.ngdata import DataError
from meas.sequencer import COUNTS, EDGE_TIME, PERIOD, Plan, check, coverage_missing, load, replay

VDD = 1.8
STEP = 0.1e-9
LN100 = np.log(100)
# the bench's ss_hot figures: M_T's gate, the shunt turning off and on in the sequencer's order, the guard gates
TAU = {"tx": 85.1e-9 / LN100, "shunt_off": 84.2e-9 / LN100, "shunt_on": 124.5e-9 / LN100, "guard": 37.0e-9 / LN100,
       "bias": 250e-9 / LN100, "lna": 300e-9 / LN100}
START_LEVELS = {"rst_n": 0, "en": 0, "tx_req": 0}


# Synthetic records: the reference's outputs through a 0.5 ns path, the states as first-order lags

def logic(time, events, delay, ramp=0.1e-9):
    """A 0 to vdd level that takes each (time, level) of events after delay, with a linear edge."""
    points, values, level = [0.0], [0.0], 0
    for when, new in events:
        if new != level:
            points += [when + delay, when + delay + ramp]
            values += [level, new]
            level = new
    points.append(time[-1] + 1.0)
    values.append(level)
    return VDD * np.interp(time, points, values)


def lag(time, target, rise, fall=None):
    """First-order lag of target, which holds each sample's value over the step that follows it, so that the
    state moves only after its control has."""
    fall = rise if fall is None else fall
    state = np.empty_like(target)
    state[0] = target[0]
    step = time[1] - time[0]
    up, down = np.exp(-step / rise), np.exp(-step / fall)
    for index in range(1, len(target)):
        keep = up if target[index - 1] > state[index - 1] else down
        state[index] = target[index - 1] + (state[index - 1] - target[index - 1]) * keep
    return state


def threshold(values):
    return 0.5 * (1 + np.tanh((values - VDD / 2) / (0.05 * VDD)))


def synthetic(changes, cycles, counts=COUNTS, tau=None, tx_rise=None, ramp_ns=50.0,
              reset_delays=None):
    """Record of the bench for input changes (time, input, level) placed as in Plan, over cycles clock cycles."""
    tau = dict(TAU, **(tau or {}))
    time = np.arange(0.0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = VDD * np.interp(phase, [0, 0.2e-9, 15.625e-9, 15.825e-9, PERIOD], [0, 1, 1, 0, 0])
    edges = PERIOD * np.arange(cycles) + EDGE_TIME
    pins = [(when + EDGE_TIME, name, level) for when, name, level in changes]
    result = replay(edges, sorted(pins), START_LEVELS, counts=counts)

    trace = {"time": time, "vdd": np.full_like(time, VDD), "clk": clock}
    for name in sequencer.INPUTS:
        trace[name] = logic(time, [(when - 0.1e-9, level) for when, signal, level in sorted(pins) if signal == name],
                            0.0, 0.2e-9)
    resets = iter(reset_delays or [])
    # rst_n starts low, and forces the power-down levels from the start
    events = [(0.5e-9, sequencer.POWER_DOWN)]
    for when, outputs in result.outputs:
        at_reset = any(abs(when - reset) < 1e-15 for reset, _ in result.resets)
        events.append((when + (next(resets, 0.5e-9) if at_reset else 0.5e-9), outputs))
    events.sort(key=lambda event: event[0])
    for column, name in enumerate(sequencer.OUTPUTS):
        trace[name] = logic(time, [(when, outputs[column]) for when, outputs in events], 0.0)
    gated = np.zeros_like(time)
    for when, passed in zip(edges, result.passed):
        if passed:
            gated[(time >= when + 0.4e-9) & (time < when + 15.9e-9)] = VDD
    trace["gated_clk"] = gated

    trace["tx_state"] = lag(time, threshold(trace["tx_on"]), tx_rise or tau["tx"], tau["tx"])
    # the shunt's state rises as it turns off
    trace["shunt_state"] = lag(time, threshold(trace["shunt_off"]), tau["shunt_off"], tau["shunt_on"])
    trace["guard_state"] = lag(time, threshold(trace["guard"]), tau["guard"])
    bias = lag(time, threshold(trace["bias_en"]), tau["bias"])
    lna = lag(time, threshold(trace["lna_en"]), tau["lna"])
    trace["rx_state"] = bias * lna * (1 - trace["guard_state"])

    driving = trace["pa_en"] > VDD / 2
    envelope = np.zeros_like(time)
    slope = STEP / (ramp_ns * 1e-9)
    for index in range(1, len(time)):
        envelope[index] = np.clip(envelope[index - 1] + (slope if driving[index] else -slope), 0.0, 1.0)
    trace["pa_envelope"] = envelope
    return trace


def short_changes(reset_in_transmit=False):
    """PD to RX, RX to TX, TX to RX, TX again, en low from TX."""
    at = lambda cycle, offset=12e-9: cycle * PERIOD + offset
    changes = [(at(2), "rst_n", 1), (at(4), "en", 1), (at(35), "tx_req", 1), (at(50), "tx_req", 0),
               (at(80), "tx_req", 1), (at(95), "en", 0)]
    if reset_in_transmit:
        changes += [(at(62), "tx_req", 1), (at(75), "rst_n", 0), (at(77), "rst_n", 1)]
        changes = [change for change in changes if change[0] != at(80)] + [(at(100), "en", 1)]
    return changes


@pytest.fixture(scope="module")
def short():
    return synthetic(short_changes(), 120)


def failed(trace, **options):
    failures, figures = check(trace, coverage=False, **options)
    return {failure.check for failure in failures}, failures, figures


# Reference sequence, against the counts of the architecture

def first_edge(result, step, after=0):
    return next(index for index, name in enumerate(result.steps) if name == step and index > after)


def test_reference_counts_of_each_change():
    edges = PERIOD * np.arange(200) + EDGE_TIME
    changes = [(2 * PERIOD + 10e-9, "rst_n", 1), (4 * PERIOD + 10e-9, "en", 1), (60 * PERIOD + 10e-9, "tx_req", 1),
               (90 * PERIOD + 10e-9, "tx_req", 0), (130 * PERIOD + 10e-9, "tx_req", 1),
               (160 * PERIOD + 10e-9, "en", 0)]
    result = replay(edges, changes, START_LEVELS)
    # each change is first sampled on the edge after it, edge 5, 61, 91, 131 and 161
    assert first_edge(result, "RECEIVE") - 5 == 2 + 8 + 2 + 10
    assert first_edge(result, "TRANSMIT") - 61 == 2 + 3 + 3
    assert first_edge(result, "RECEIVE", 91) - 91 == 2 + 2 + 5 + 3 + 2 + 10
    assert first_edge(result, "POWER_DOWN", 161) - 161 == 2 + 2 + 5 + 3
    # TX to RX turns the shunt on a step before M_T turns off
    order = []
    for step in result.steps[91:]:
        if not order or order[-1] != step:
            order.append(step)
    assert order[:6] == ["TRANSMIT", "PA_STOP", "SHUNT_ON", "SWITCH_OFF", "GUARD_RELEASE", "LNA_SETTLE"]
    # power-down to RX moves the outputs in this order
    order = []
    for step in result.steps[:40]:
        if not order or order[-1] != step:
            order.append(step)
    assert order == ["POWER_DOWN", "BIAS_START", "GUARD_RELEASE", "LNA_SETTLE", "RECEIVE"]
    # the clock gate holds every edge back once power-down is reached with en low
    assert not any(result.passed[first_edge(result, "POWER_DOWN", 161) + 1:])


def test_reference_reset_and_release():
    edges = PERIOD * np.arange(80) + EDGE_TIME
    changes = [(2 * PERIOD + 10e-9, "rst_n", 1), (3 * PERIOD + 10e-9, "tx_req", 1), (4 * PERIOD + 10e-9, "en", 1),
               (30 * PERIOD + 8e-9, "rst_n", 0), (30 * PERIOD + 20e-9, "rst_n", 1)]
    result = replay(edges, changes, START_LEVELS)
    assert result.steps[29] == "TRANSMIT"
    assert result.resets == [(30 * PERIOD + 8e-9, "TRANSMIT")]
    assert result.outputs[[when for when, _ in result.outputs].index(30 * PERIOD + 8e-9)][1] == sequencer.POWER_DOWN
    # released before edge 31: two edges for the reset synchroniser, then straight to TX
    assert first_edge(result, "BIAS_START", 30) == 33
    assert first_edge(result, "SWITCH_ON", 30) == 33 + 8
    assert first_edge(result, "TRANSMIT", 30) == 33 + 8 + 3


# Stimulus

@pytest.fixture(scope="module")
def plan():
    return Plan().build()


def test_stimulus_covers_every_change(plan):
    assert coverage_missing(plan.run()) == []
    assert plan.stop < 60e-6
    assert Plan().build().changes == plan.changes
    assert Plan(seed=1).build().changes != plan.changes


def test_stimulus_keeps_clear_of_clock_edges(plan):
    times = np.array([when + EDGE_TIME for when, _, _ in plan.changes])
    phase = np.mod(times - EDGE_TIME, PERIOD)
    assert np.all(phase >= sequencer.INPUT_MARGIN) and np.all(phase <= PERIOD - sequencer.INPUT_MARGIN)


def test_stimulus_sources(plan):
    sources = {}
    for line in plan.sources(VDD).splitlines():
        if line.startswith("+"):
            sources[name] += " " + line[1:]
        elif line.startswith("v"):
            name = line.split()[0][1:]
            sources[name] = line.split("pwl(", 1)[1]
    assert sorted(sources) == sorted(sequencer.INPUTS)
    for name, text in sources.items():
        assert text.endswith(")")
        words = text[:-1].split()
        times = np.array([float(word[:-1]) for word in words[::2]]) * 1e-9
        levels = np.array([float(word) for word in words[1::2]])
        assert np.all(np.diff(times) > 0)
        assert set(levels) <= {0.0, VDD}
        changes = [when for when, signal, _ in plan.changes if signal == name]
        np.testing.assert_allclose(times[1::2], changes, atol=1e-13)
    assert f".param stop={plan.stop * 1e9:.4f}n" in plan.sources(VDD)


# Checks of a record

def test_full_stimulus_passes(plan):
    trace = synthetic(plan.changes, plan.cycle)
    failures, figures = check(trace)
    assert failures == []
    assert figures["failures"] == 0
    # M_T's gate has N_GAP cycles to settle before pa_en, and again before the guard opens
    settled = np.exp(-3 * PERIOD / TAU["tx"])
    assert figures["pa_en_tx_state_min"] == pytest.approx(1 - settled, abs=2e-4)
    assert figures["guard_open_tx_state_max"] == pytest.approx(settled, abs=2e-4)
    # the shunt has N_GAP cycles to turn off before pa_en, and N_SHUNT to turn on before M_T turns off
    assert figures["pa_en_shunt_state_min"] == pytest.approx(1 - np.exp(-3 * PERIOD / TAU["shunt_off"]), abs=2e-4)
    assert figures["tx_off_shunt_state_max"] == pytest.approx(np.exp(-5 * PERIOD / TAU["shunt_on"]), abs=2e-4)
    assert figures["pa_en_shunt_off_low_ns"] == 0.0
    # ready in RX comes N_LNA cycles after lna_en
    assert figures["ready_rx_state_min"] == pytest.approx(1 - np.exp(-10 * PERIOD / TAU["lna"]), abs=2e-4)
    assert figures["tx_off_envelope_max"] == 0.0
    assert figures["power_down_clock_edges"] == 0
    assert figures["resets"] == 21
    assert figures["reset_outputs_ns"] == pytest.approx(0.6, abs=0.05)


def test_short_record_passes(short):
    checks, failures, figures = failed(short)
    assert failures == []


def test_reset_in_transmit_passes_with_the_pa_ramping():
    trace = synthetic(short_changes(reset_in_transmit=True), 140)
    checks, failures, _ = failed(trace)
    assert failures == []
    # M_T turns off under reset with the PA's envelope still up, which the PA check leaves to the reset
    falls = rf.crossings(trace["time"], trace["tx_on"], VDD / 2, rising=False)
    assert np.interp(falls, trace["time"], trace["pa_envelope"]).max() > 0.9
    # and with the shunt still off, which the shunt check leaves to the reset too
    assert np.interp(falls, trace["time"], trace["shunt_state"]).max() > 0.9


def test_short_record_lacks_coverage(short):
    failures, _ = check(short)
    assert {failure.check for failure in failures} == {"coverage"}


def test_slow_switch_fails_break_before_make_and_pa_en():
    checks, _, figures = failed(synthetic(short_changes(), 120, tau={"tx": 2 * TAU["tx"]}))
    assert {"break_before_make", "pa_en_settled"} <= checks
    assert figures["pa_en_tx_state_min"] < 0.99


def test_switch_slow_to_turn_on_fails_pa_en_and_ready():
    checks, failures, _ = failed(synthetic(short_changes(), 120, tx_rise=2 * TAU["tx"]))
    # ready rises with pa_en in TX, so both come too early
    assert checks == {"pa_en_settled", "ready_settled"}
    assert [failure.check for failure in failures].count("pa_en_settled") == 2


def test_switch_slow_to_turn_off_fails_break_before_make_alone():
    checks, failures, figures = failed(synthetic(short_changes(), 120, tau={"tx": 2 * TAU["tx"]}, tx_rise=TAU["tx"]))
    assert checks == {"break_before_make"}
    assert all("M_T is not off" in failure.text for failure in failures)
    assert figures["guard_open_tx_state_max"] > 0.01


def test_guard_closed_late_fails(monkeypatch):
    with monkeypatch.context() as patch:
        patch.setitem(sequencer.STEPS, "GUARD_CLOSE", ((0, 0, 0, 1, 0, 0, 0), "N_GAP"))
        trace = synthetic(short_changes(), 120)
    checks, failures, _ = failed(trace)
    assert {"break_before_make", "order_and_counts"} <= checks
    assert any("tx_on high while the guard is open" in failure.text for failure in failures)


def test_guard_released_with_switch_off_fails(monkeypatch):
    with monkeypatch.context() as patch:
        patch.setitem(sequencer.STEPS, "SWITCH_OFF", ((0, 0, 0, 1, 0, 0, 0), "N_GAP"))
        trace = synthetic(short_changes(), 120)
    checks, failures, figures = failed(trace)
    assert {"break_before_make", "order_and_counts"} <= checks
    assert figures["guard_open_tx_state_max"] > 0.9


def test_slow_pa_ramp_fails_pa_check_alone():
    checks, failures, figures = failed(synthetic(short_changes(), 120, ramp_ns=250.0))
    assert checks == {"pa_before_switch_off"}
    # N_PA and N_SHUNT, 7 cycles, of a 250 ns ramp leave 0.125 of the envelope when M_T turns off
    assert figures["tx_off_envelope_max"] == pytest.approx(1 - 7 * PERIOD / 250e-9, abs=0.01)


def test_slow_lna_fails_ready_alone():
    checks, failures, figures = failed(synthetic(short_changes(), 120, tau={"lna": 2 * TAU["lna"]}))
    assert checks == {"ready_settled"}
    assert figures["ready_rx_state_min"] == pytest.approx(1 - np.exp(-5 * PERIOD / TAU["lna"]), abs=2e-3)


def test_shunt_following_tx_on_fails(short):
    # the shunt's driver on tx_on: the shunt turns on only as M_T turns off
    trace = dict(short, shunt_off=short["tx_on"])
    trace["shunt_state"] = lag(trace["time"], threshold(trace["shunt_off"]), TAU["shunt_off"], TAU["shunt_on"])
    checks, failures, figures = failed(trace)
    assert checks == {"shunt_before_switch_off", "order_and_counts"}
    assert [failure.check for failure in failures].count("shunt_before_switch_off") == 2
    assert figures["tx_off_shunt_state_max"] > 0.99


def test_shunt_slow_to_turn_on_fails_its_check_alone():
    trace = synthetic(short_changes(), 120, tau={"shunt_on": 2 * TAU["shunt_on"]})
    checks, failures, figures = failed(trace)
    assert checks == {"shunt_before_switch_off"}
    assert all("M_T turns off with the shunt's state" in failure.text for failure in failures)
    # N_SHUNT cycles of twice the shunt's turn-on time constant leave 0.057 of its state
    assert figures["tx_off_shunt_state_max"] == pytest.approx(np.exp(-5 * PERIOD / (2 * TAU["shunt_on"])), abs=2e-3)


def test_shunt_on_for_n_gap_fails():
    # SHUNT_ON held for N_GAP, in both the record and the reference: 3 cycles leave 0.032 of the shunt's state
    counts = dict(COUNTS, N_SHUNT=COUNTS["N_GAP"])
    checks, failures, figures = failed(synthetic(short_changes(), 120, counts=counts), counts=counts)
    assert checks == {"shunt_before_switch_off"}
    assert [failure.check for failure in failures].count("shunt_before_switch_off") == 2
    assert figures["tx_off_shunt_state_max"] == pytest.approx(np.exp(-3 * PERIOD / TAU["shunt_on"]), abs=2e-3)


def test_shunt_slow_to_turn_off_fails_pa_en_alone():
    trace = synthetic(short_changes(), 120, tau={"shunt_off": 2 * TAU["shunt_off"]})
    checks, failures, figures = failed(trace)
    assert checks == {"pa_en_shunt_settled"}
    assert [failure.check for failure in failures].count("pa_en_shunt_settled") == 2
    assert figures["pa_en_shunt_state_min"] == pytest.approx(1 - np.exp(-3 * PERIOD / (2 * TAU["shunt_off"])),
                                                             abs=2e-3)


def test_shunt_turned_on_with_the_pa_fails(monkeypatch):
    # a slip in the output table: TRANSMIT takes the shunt on, so it turns on as the PA starts
    with monkeypatch.context() as patch:
        patch.setitem(sequencer.STEPS, "TRANSMIT", ((1, 0, 1, 1, 0, 1, 1), None))
        trace = synthetic(short_changes(), 120)
    checks, failures, figures = failed(trace)
    assert {"pa_en_shunt_off", "pa_en_shunt_settled", "order_and_counts"} <= checks
    high = trace["pa_en"] > VDD / 2
    assert figures["pa_en_shunt_off_low_ns"] == pytest.approx(np.sum(high) * STEP * 1e9, rel=0.01)


def test_shunt_off_glitch_under_the_pa_fails(short):
    # shunt_off drops for 1 ns in the first TX and 2 ns in the second, away from any clock edge
    trace = dict(short)
    spans = windows(trace["pa_en"] > VDD / 2)
    assert len(spans) == 2
    shunt_off = trace["shunt_off"].copy()
    for (first, last), length in zip(spans, (1e-9, 2e-9)):
        start = trace["time"][(first + last) // 2]
        shunt_off[(trace["time"] >= start) & (trace["time"] < start + length - STEP / 2)] = 0.0
    trace["shunt_off"] = shunt_off
    trace["shunt_state"] = lag(trace["time"], threshold(shunt_off), TAU["shunt_off"], TAU["shunt_on"])
    checks, failures, figures = failed(trace)
    assert checks == {"pa_en_shunt_off", "pa_en_shunt_settled", "order_and_counts"}
    assert [failure.check for failure in failures].count("pa_en_shunt_off") == 2
    assert figures["pa_en_shunt_off_low_ns"] == pytest.approx(3.0, abs=0.05)


def test_ready_in_power_down_fails(short):
    trace = dict(short)
    window = (trace["time"] > 110 * PERIOD) & (trace["time"] < 112 * PERIOD)
    trace["ready"] = np.where(window, VDD, trace["ready"])
    checks, failures, _ = failed(trace)
    assert {"ready_settled", "order_and_counts"} <= checks
    assert any("power-down" in failure.text for failure in failures)


def test_clock_in_power_down_fails(short):
    trace = dict(short)
    window = (trace["time"] > 110 * PERIOD + 0.4e-9) & (trace["time"] < 110 * PERIOD + 10e-9)
    trace["gated_clk"] = np.where(window, VDD, trace["gated_clk"])
    checks, _, figures = failed(trace)
    assert {"power_down_clock", "clock_gate"} <= checks
    assert figures["power_down_clock_edges"] == 1


def test_late_reset_outputs_fail():
    trace = synthetic(short_changes(reset_in_transmit=True), 140, reset_delays=[3e-9])
    checks, _, figures = failed(trace)
    assert "reset_outputs" in checks
    # 0.1 ns edges on a 0.1 ns grid put the crossing up to 0.05 ns late
    assert figures["reset_outputs_ns"] == pytest.approx(3.1, abs=0.05)


@pytest.mark.parametrize("counts", [dict(COUNTS, N_GAP=4), dict(COUNTS, N_SHUNT=3), dict(COUNTS, N_SHUNT=6),
                                    dict(COUNTS, N_LNA=9), dict(COUNTS, N_BIAS=16)])
def test_wrong_count_fails(counts):
    checks, failures, _ = failed(synthetic(short_changes(), 120, counts=counts))
    assert "order_and_counts" in checks


def test_swapped_steps_fail(monkeypatch):
    with monkeypatch.context() as patch:
        patch.setitem(sequencer.STEPS, "GUARD_RELEASE", ((0, 0, 0, 1, 1, 0, 0), "N_GUARD"))
        patch.setitem(sequencer.STEPS, "LNA_SETTLE", ((0, 0, 0, 1, 0, 0, 0), "N_LNA"))
        trace = synthetic(short_changes(), 120)
    checks, _, _ = failed(trace)
    assert "order_and_counts" in checks


def test_third_synchroniser_flop_fails(monkeypatch):
    with monkeypatch.context() as patch:
        patch.setattr(sequencer, "SYNC_FLOPS", 3)
        trace = synthetic(short_changes(), 120)
    checks, _, _ = failed(trace)
    assert "order_and_counts" in checks


def test_input_on_a_clock_edge_fails():
    changes = short_changes() + [(60 * PERIOD + 0.5e-9, "tx_req", 1), (61 * PERIOD + 12e-9, "tx_req", 0)]
    checks, failures, _ = failed(synthetic(changes, 120))
    assert "stimulus" in checks


def test_record_out_of_reset_fails(short):
    trace = dict(short)
    trace["rst_n"] = np.full_like(trace["time"], VDD)
    checks, _, _ = failed(trace)
    assert "stimulus" in checks


# The worst figures, with unequal values in both orders

def windows(mask):
    return sequencer.runs(mask)


def with_spans(trace, name, spans, values):
    """A copy of the trace with name set to one value over each of two spans of samples."""
    assert len(spans) == 2
    changed = dict(trace)
    changed[name] = trace[name].copy()
    for (first, last), value in zip(spans, values):
        changed[name][first:last + 1] = value
    return changed


def with_switch_off_values(trace, name, values):
    """A copy of the trace with name set to one value within 1 ns of each of M_T's two turn-offs."""
    falls = rf.crossings(trace["time"], trace["tx_on"], VDD / 2, rising=False)
    assert len(falls) == 2
    changed = dict(trace)
    changed[name] = trace[name].copy()
    for when, value in zip(falls, values):
        changed[name][np.abs(trace["time"] - when) < 1e-9] = value
    return changed


@pytest.mark.parametrize("values", [(0.993, 0.996), (0.996, 0.993)])
def test_pa_en_worst_in_both_orders(short, values):
    trace = with_spans(short, "tx_state", windows(short["pa_en"] > VDD / 2), values)
    assert failed(trace)[2]["pa_en_tx_state_min"] == pytest.approx(0.993)


@pytest.mark.parametrize("values", [(0.006, 0.008), (0.008, 0.006)])
def test_guard_open_worst_in_both_orders(short, values):
    spans = [span for span in windows(short["guard"] < VDD / 2) if short["time"][span[0]] > sequencer.START]
    trace = with_spans(short, "tx_state", spans, values)
    assert failed(trace)[2]["guard_open_tx_state_max"] == pytest.approx(0.008)


@pytest.mark.parametrize("values", [(0.0004, 0.0007), (0.0007, 0.0004)])
def test_envelope_worst_in_both_orders(short, values):
    checks, _, figures = failed(with_switch_off_values(short, "pa_envelope", values))
    assert figures["tx_off_envelope_max"] == pytest.approx(0.0007)
    assert checks == set()


@pytest.mark.parametrize("values", [(0.993, 0.996), (0.996, 0.993)])
def test_pa_en_shunt_worst_in_both_orders(short, values):
    trace = with_spans(short, "shunt_state", windows(short["pa_en"] > VDD / 2), values)
    assert failed(trace)[2]["pa_en_shunt_state_min"] == pytest.approx(0.993)


@pytest.mark.parametrize("values", [(0.004, 0.007), (0.007, 0.004)])
def test_switch_off_shunt_worst_in_both_orders(short, values):
    checks, _, figures = failed(with_switch_off_values(short, "shunt_state", values))
    assert figures["tx_off_shunt_state_max"] == pytest.approx(0.007)
    assert checks == set()


@pytest.mark.parametrize("values", [(0.993, 0.996), (0.996, 0.993)])
def test_ready_worst_in_both_orders(short, values):
    spans = [span for span in windows(short["ready"] > VDD / 2) if short["lna_en"][span[0] + 20] > VDD / 2]
    trace = with_spans(short, "rx_state", spans, values)
    assert failed(trace)[2]["ready_rx_state_min"] == pytest.approx(0.993)


@pytest.mark.parametrize("delays", [(0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)])
def test_reset_delay_worst_in_both_orders(delays):
    changes = short_changes(reset_in_transmit=True) + [(110 * PERIOD + 12e-9, "rst_n", 0),
                                                       (111 * PERIOD + 12e-9, "rst_n", 1)]
    trace = synthetic(changes, 140, reset_delays=list(delays))
    assert failed(trace)[2]["reset_outputs_ns"] == pytest.approx(0.8, abs=0.05)


# Missing and garbled records

def write(folder, trace, columns=sequencer.COLUMNS):
    names = [name[2:-1] if name.startswith("v(") else name for name in columns]
    table = np.column_stack([trace[name] for name in names])
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n"
    (folder / "sequencer.txt").write_text(text)


def test_record_through_the_command(short, tmp_path, capsys):
    write(tmp_path, short)
    # the short record lacks coverage, so the command prints its failures and a count
    assert main(["sequencer_bench", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    count = int(next(line for line in out.splitlines() if line.startswith("failures = ")).split("=")[1])
    assert count > 0 and out.count("failed coverage") == count
    assert (tmp_path / "failures.txt").read_text().count("\n") == count


def test_missing_record_fails(tmp_path, capsys):
    assert main(["sequencer_bench", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_record_without_a_column_fails(short, tmp_path):
    write(tmp_path, short, [name for name in sequencer.COLUMNS if name != "v(guard_state)"])
    with pytest.raises(DataError, match="no vector v\\(guard_state\\)"):
        load(tmp_path)


def test_garbled_record_fails(short, tmp_path):
    write(tmp_path, short)
    path = tmp_path / "sequencer.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not a number"):
        load(tmp_path)


def test_record_cut_short_fails(short, tmp_path):
    trace = {name: values[:50] for name, values in short.items()}
    write(tmp_path, trace)
    with pytest.raises(DataError, match="short"):
        load(tmp_path)


def test_record_without_clock_fails(short):
    trace = dict(short, clk=np.zeros_like(short["time"]))
    with pytest.raises(DataError, match="clock edges"):
        check(trace)


def test_record_without_transmit_cannot_judge_pa(tmp_path, capsys):
    trace = synthetic([(2 * PERIOD + 12e-9, "rst_n", 1), (4 * PERIOD + 12e-9, "en", 1)], 60)
    write(tmp_path, trace)
    assert main(["sequencer_bench", "--dir", str(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err
