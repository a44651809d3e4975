"""Sequencer bench: reference sequence, stimulus (python3 -m meas.sequencer stimulus FILE) and checks."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import rf
from .ngdata import DataError, read

SEED = 2440
PERIOD = 31.25e-9
SYNC_FLOPS = 2
COUNTS = {"N_BIAS": 8, "N_GUARD": 2, "N_GAP": 3, "N_SHUNT": 5, "N_PA": 2, "N_LNA": 10}

OUTPUTS = ("tx_on", "shunt_off", "guard", "bias_en", "lna_en", "pa_en", "ready")
INPUTS = ("rst_n", "en", "tx_req")

# outputs of each step (tx_on shunt_off guard bias_en lna_en pa_en ready) and the count it holds for
STEPS = {
    "POWER_DOWN":    ((0, 0, 1, 0, 0, 0, 0), None),
    "BIAS_START":    ((0, 0, 1, 1, 0, 0, 0), "N_BIAS"),
    "GUARD_RELEASE": ((0, 0, 0, 1, 0, 0, 0), "N_GUARD"),
    "LNA_SETTLE":    ((0, 0, 0, 1, 1, 0, 0), "N_LNA"),
    "RECEIVE":       ((0, 0, 0, 1, 1, 0, 1), None),
    "GUARD_CLOSE":   ((0, 0, 1, 1, 0, 0, 0), "N_GAP"),
    "SWITCH_ON":     ((1, 1, 1, 1, 0, 0, 0), "N_GAP"),
    "TRANSMIT":      ((1, 1, 1, 1, 0, 1, 1), None),
    "PA_STOP":       ((1, 1, 1, 1, 0, 0, 0), "N_PA"),
    "SHUNT_ON":      ((1, 0, 1, 1, 0, 0, 0), "N_SHUNT"),
    "SWITCH_OFF":    ((0, 0, 1, 1, 0, 0, 0), "N_GAP"),
}
POWER_DOWN = STEPS["POWER_DOWN"][0]

# every step change of the sequence, and the requests and resets that the stimulus must bring to each step
TRANSITIONS = {
    ("POWER_DOWN", "BIAS_START"),
    ("BIAS_START", "POWER_DOWN"), ("BIAS_START", "GUARD_RELEASE"), ("BIAS_START", "SWITCH_ON"),
    ("GUARD_RELEASE", "POWER_DOWN"), ("GUARD_RELEASE", "LNA_SETTLE"), ("GUARD_RELEASE", "GUARD_CLOSE"),
    ("LNA_SETTLE", "POWER_DOWN"), ("LNA_SETTLE", "RECEIVE"), ("LNA_SETTLE", "GUARD_CLOSE"),
    ("RECEIVE", "POWER_DOWN"), ("RECEIVE", "GUARD_CLOSE"),
    ("GUARD_CLOSE", "POWER_DOWN"), ("GUARD_CLOSE", "SWITCH_ON"), ("GUARD_CLOSE", "GUARD_RELEASE"),
    ("SWITCH_ON", "TRANSMIT"), ("SWITCH_ON", "SHUNT_ON"),
    ("TRANSMIT", "PA_STOP"),
    ("PA_STOP", "TRANSMIT"), ("PA_STOP", "SHUNT_ON"),
    ("SHUNT_ON", "SWITCH_ON"), ("SHUNT_ON", "SWITCH_OFF"),
    ("SWITCH_OFF", "SWITCH_ON"), ("SWITCH_OFF", "GUARD_RELEASE"), ("SWITCH_OFF", "POWER_DOWN"),
}
REQUESTS = (
    [("en_fall", step) for step in STEPS if step != "POWER_DOWN"]
    + [("tx_rise", step) for step in ("BIAS_START", "GUARD_RELEASE", "LNA_SETTLE", "RECEIVE", "PA_STOP", "SHUNT_ON",
                                      "SWITCH_OFF")]
    + [("tx_fall", step) for step in ("BIAS_START", "GUARD_CLOSE", "SWITCH_ON", "TRANSMIT")]
    + [("reset", step) for step in STEPS]
)

# timing of the record
EDGE_TIME = 0.1e-9           # clock source's rising edge through vdd/2
EARLIEST, LATEST = 5e-9, 26e-9
INPUT_MARGIN = 4e-9          # least time between an input edge and a rising clock edge
SAMPLE_LEAD = 2e-9           # outputs are compared this long before the next clock edge
OUTPUT_WINDOW = 2e-9         # an output moves only this soon after a clock edge or a reset
RESET_DELAY = 1e-9           # outputs at their power-down levels this soon after rst_n falls
START = 2 * PERIOD           # the clock gate's latch is unknown until the first low clock phase
RANDOM_CHANGES = 30

# limits of the checks
STATE_TOLERANCE = 0.01       # 1 % of a state's swing, as the gate settling rows
ENVELOPE_TOLERANCE = 1e-3
LEVEL_TOLERANCE = 0.1        # a logic level within 10 % of its rail


# Reference sequence

class Reference:
    """Cycle model of the mode sequence: two synchroniser flops on en and tx_req and on the reset release,
    steps held for their counts, and outputs that change on the clock edge."""

    def __init__(self, counts=COUNTS):
        self.counts = dict(counts)
        self.reset()

    def reset(self):
        self.step = "POWER_DOWN"
        self.elapsed = 0
        self.outputs = POWER_DOWN
        self.released = 0
        self.enable_flops = [0] * SYNC_FLOPS
        self.request_flops = [0] * SYNC_FLOPS

    @property
    def enabled(self):
        return self.enable_flops[-1]

    @property
    def wanted(self):
        return self.enable_flops[-1] and self.request_flops[-1]

    def done(self):
        return self.elapsed + 1 >= self.counts[STEPS[self.step][1]]

    def following(self):
        step, enabled, wanted = self.step, self.enabled, self.wanted
        if step == "POWER_DOWN":
            return "BIAS_START" if enabled else step
        # with M_T off, en low goes straight to power-down
        if step in ("BIAS_START", "GUARD_RELEASE", "LNA_SETTLE", "RECEIVE", "GUARD_CLOSE") and not enabled:
            return "POWER_DOWN"
        if step in ("GUARD_RELEASE", "LNA_SETTLE", "RECEIVE") and wanted:
            return "GUARD_CLOSE"
        if step == "RECEIVE":
            return step
        if step == "TRANSMIT":
            return step if wanted else "PA_STOP"
        # the shunt turns on at once from SWITCH_ON, since the PA has not been enabled
        if step == "SWITCH_ON" and not wanted:
            return "SHUNT_ON"
        if not self.done():
            return step
        if step in ("BIAS_START", "GUARD_CLOSE"):
            return "SWITCH_ON" if wanted else "GUARD_RELEASE"
        if step == "GUARD_RELEASE":
            return "LNA_SETTLE"
        if step == "LNA_SETTLE":
            return "RECEIVE"
        if step == "SWITCH_ON":
            return "TRANSMIT"
        if step == "PA_STOP":
            return "TRANSMIT" if wanted else "SHUNT_ON"
        # M_T turns off only after the shunt has been on for its step
        if step == "SHUNT_ON":
            return "SWITCH_ON" if wanted else "SWITCH_OFF"
        return "SWITCH_ON" if wanted else "GUARD_RELEASE" if enabled else "POWER_DOWN"

    def gate_open(self, en):
        return bool(en) or self.step != "POWER_DOWN"

    def edge(self, rst_n, en, tx_req):
        """One rising clock edge; False if the clock gate held it back."""
        if not self.gate_open(en):
            return False
        if not rst_n:
            self.reset()
            return True
        following = self.following() if self.released >= SYNC_FLOPS else "POWER_DOWN"
        self.released = min(self.released + 1, SYNC_FLOPS)
        self.enable_flops = [int(en)] + self.enable_flops[:-1]
        self.request_flops = [int(tx_req)] + self.request_flops[:-1]
        self.elapsed = self.elapsed + 1 if following == self.step else 0
        self.step = following
        self.outputs = STEPS[following][0]
        return True


@dataclass
class Replay:
    passed: list = field(default_factory=list)       # each clock edge: the clock gate passed it
    steps: list = field(default_factory=list)        # each clock edge: the step after it
    expected: list = field(default_factory=list)     # each sample time: the outputs
    sample_steps: list = field(default_factory=list)
    seen: list = field(default_factory=list)         # (time, request, step) as the steps saw them
    resets: list = field(default_factory=list)       # (time, step)
    transitions: list = field(default_factory=list)  # (time, from, to)
    outputs: list = field(default_factory=list)      # (time, outputs) at each passed edge and each reset


def replay(edges, changes, levels, samples=(), counts=COUNTS):
    """The reference through a record's clock edges and input changes, from a reset at time 0.

    changes are (time, input, level) in time order, and levels the inputs at time 0.
    """
    reference, levels = Reference(counts), dict(levels)
    result = Replay()
    seen = {"en": 0, "tx": 0}
    events = sorted([(time, 0, index) for index, time in enumerate(t for t, _, _ in changes)]
                    + [(time, 1, index) for index, time in enumerate(edges)]
                    + [(time, 2, index) for index, time in enumerate(samples)])
    for time, kind, index in events:
        if kind == 0:
            _, signal, level = changes[index]
            if signal == "rst_n" and levels["rst_n"] and not level:
                result.resets.append((time, reference.step))
                reference.reset()
                seen = {"en": 0, "tx": 0}
                result.outputs.append((time, POWER_DOWN))
            levels[signal] = level
        elif kind == 1:
            before = reference.step
            running = reference.released >= SYNC_FLOPS and levels["rst_n"]
            requests = {"en": reference.enabled, "tx": reference.request_flops[-1]}
            passed = reference.edge(levels["rst_n"], levels["en"], levels["tx_req"])
            if passed and running:
                for name, value in requests.items():
                    if value != seen[name]:
                        result.seen.append((time, f"{name}_{'rise' if value else 'fall'}", before))
                if reference.step != before:
                    result.transitions.append((time, before, reference.step))
            if passed:
                seen = requests if levels["rst_n"] else {"en": 0, "tx": 0}
                result.outputs.append((time, reference.outputs))
            result.passed.append(passed)
            result.steps.append(reference.step)
        else:
            result.expected.append(reference.outputs if levels["rst_n"] else POWER_DOWN)
            result.sample_steps.append(reference.step)
    return result


def coverage_missing(result):
    """The step changes, requests and resets that a replay lacks."""
    transitions = {(before, after) for _, before, after in result.transitions}
    reached = {(request, step) for _, request, step in result.seen} | {("reset", step) for _, step in result.resets}
    return ([f"step change {before} to {after}" for before, after in sorted(TRANSITIONS - transitions)]
            + [f"{request} in {step}" for request, step in REQUESTS if (request, step) not in reached])


# Stimulus

class Plan:
    """Input changes of the bench, each placed by running the reference ahead of it."""

    def __init__(self, seed=SEED):
        self.seed = seed
        self.random = np.random.default_rng(seed)
        self.changes = []
        self.levels = {"rst_n": 0, "en": 0, "tx_req": 0}
        self.cycle = 0

    def offset(self, earliest=EARLIEST, latest=LATEST):
        return round(float(self.random.uniform(earliest, latest)), 12)

    def put(self, signal, level, cycle, offset=None):
        if cycle < self.cycle:
            raise ValueError(f"a change at cycle {cycle} is behind the plan's cycle {self.cycle}")
        self.changes.append((cycle * PERIOD + (self.offset() if offset is None else offset), signal, level))
        self.levels[signal] = level
        self.cycle = cycle + 1

    def run(self, ahead=80):
        edges = PERIOD * np.arange(self.cycle + ahead) + EDGE_TIME
        changes = [(time + EDGE_TIME, signal, level) for time, signal, level in self.changes]
        return replay(edges, changes, {"rst_n": 0, "en": 0, "tx_req": 0})

    def settle(self, dwell):
        """Wait for the sequencer to hold a mode with nothing pending, then dwell cycles more."""
        steps = self.run().steps
        changed = [index for index in range(1, len(steps)) if steps[index] != steps[index - 1]]
        start = max(changed[-1] + 1 if changed else 0, self.cycle + SYNC_FLOPS + 1)
        self.cycle = start + dwell
        return steps[-1]

    def first_run(self, step, earliest, before=True):
        """Cycles of the first visit to step from cycle earliest: the step before each edge, or after it."""
        result = self.run()
        steps = (["POWER_DOWN"] + result.steps[:-1]) if before else result.steps
        cycles = []
        for cycle in range(earliest, len(steps)):
            if steps[cycle] == step and (not before or result.passed[cycle]):
                cycles.append(cycle)
            elif cycles:
                break
        if not cycles:
            raise ValueError(f"the plan never reaches {step} after cycle {earliest}")
        return cycles

    def see(self, signal, level, step):
        """Change an input so that the sequencer sees it while in step."""
        cycles = self.first_run(step, self.cycle + SYNC_FLOPS + 1)[:8]
        self.put(signal, level, int(self.random.choice(cycles)) - SYNC_FLOPS - 1)

    def reset_in(self, step):
        """Pulse rst_n low while the sequencer is in step, for part of a cycle or for up to three."""
        cycle = int(self.random.choice(self.first_run(step, self.cycle, before=False)[:8]))
        length = int(self.random.integers(0, 4))
        if length == 0:
            fall = self.offset(EARLIEST, 14e-9)
            self.put("rst_n", 0, cycle, fall)
            self.cycle = cycle
            self.put("rst_n", 1, cycle, self.offset(fall + 4e-9, LATEST))
        else:
            self.put("rst_n", 0, cycle)
            self.put("rst_n", 1, cycle + length)

    def mode(self, target):
        """Bring the sequencer to power-down, RX or TX and let it settle there."""
        mode = self.settle(0)
        if mode != target:
            if target == "POWER_DOWN":
                self.put("en", 0, self.cycle)
            elif mode == "POWER_DOWN":
                self.put("tx_req", int(target == "TRANSMIT"), self.cycle)
                self.put("en", 1, self.cycle + int(self.random.integers(0, 3)))
            else:
                self.put("tx_req", int(target == "TRANSMIT"), self.cycle)
        self.settle(int(self.random.integers(2, 6)))

    def enter(self, step, need):
        """Start the change that passes through step; need is the tx_req level the step must see, or the
        en level that must stay high."""
        wake = [("POWER_DOWN", "en", 1, level) for level in (0, 1)]
        from_tx = [("TRANSMIT", "tx_req", 0, None), ("TRANSMIT", "en", 0, None)]
        ways = {
            "BIAS_START": wake,
            "GUARD_RELEASE": [wake[0], from_tx[0]],
            "LNA_SETTLE": [wake[0], from_tx[0]],
            "GUARD_CLOSE": [("RECEIVE", "tx_req", 1, None)],
            "SWITCH_ON": [("RECEIVE", "tx_req", 1, None), wake[1]],
            "PA_STOP": from_tx,
            "SHUNT_ON": from_tx,
            "SWITCH_OFF": from_tx,
        }[step]
        ways = [way for way in ways if need is None or self.allows(way, need)]
        mode, signal, level, request = ways[int(self.random.integers(len(ways)))]
        self.mode(mode)
        if request is not None:
            self.put("tx_req", request, self.cycle)
        self.put(signal, level, self.cycle + int(self.random.integers(0, 3)))

    @staticmethod
    def allows(way, need):
        mode, signal, level, request = way
        if need == "en":
            return signal != "en" or level == 1
        tx_level = request if request is not None else level if signal == "tx_req" else int(mode == "TRANSMIT")
        return tx_level == need

    def goal(self, request, step):
        if step in ("POWER_DOWN", "RECEIVE", "TRANSMIT"):
            self.mode(step)
        else:
            self.enter(step, {"tx_rise": 0, "tx_fall": 1, "en_fall": "en"}.get(request))
        if request == "reset":
            self.reset_in(step)
        elif request == "en_fall":
            self.see("en", 0, step)
        else:
            self.see("tx_req", int(request == "tx_rise"), step)
        self.settle(int(self.random.integers(2, 6)))

    def build(self):
        self.put("rst_n", 1, 2)
        self.mode("RECEIVE")
        for index in self.random.permutation(len(REQUESTS)):
            self.goal(*REQUESTS[index])
        for _ in range(RANDOM_CHANGES):
            cycle = self.cycle + int(self.random.integers(1, 25))
            choice = int(self.random.integers(3))
            if choice == 2:
                self.cycle = cycle
                self.reset_in(self.run().steps[cycle])
            else:
                signal = ("en", "tx_req")[choice]
                self.put(signal, 1 - self.levels[signal], cycle)
        self.mode("POWER_DOWN")
        self.cycle += 8
        if missing := coverage_missing(self.run()):
            raise ValueError(f"the stimulus misses {', '.join(missing)}")
        return self

    @property
    def stop(self):
        return self.cycle * PERIOD

    def sources(self, vdd, edge=200e-12):
        """SPICE sources of rst_n, en and tx_req with edges of edge seconds."""
        lines = [f"* sequencer bench stimulus, written by meas/sequencer.py from seed {self.seed}"]
        for signal in INPUTS:
            points, level = [(0.0, 0.0)], 0
            for time, name, new in self.changes:
                if name == signal:
                    points += [(time, level * vdd), (time + edge, new * vdd)]
                    level = new
            pairs = [f"{time * 1e9:.4f}n {value:g}" for time, value in points]
            lines.append(f"v{signal} {signal}_source 0 pwl(" + " ".join(pairs[:6]))
            lines += ["+ " + " ".join(pairs[start:start + 6]) for start in range(6, len(pairs), 6)]
            lines[-1] += ")"
        lines.append(f".param stop={self.stop * 1e9:.4f}n")
        return "\n".join(lines) + "\n"


# Checks of a run

COLUMNS = ("time", "v(vdd)", "v(clk)", "v(rst_n)", "v(en)", "v(tx_req)", "v(tx_on)", "v(shunt_off)", "v(guard)",
           "v(bias_en)", "v(lna_en)", "v(pa_en)", "v(ready)", "v(gated_clk)", "v(tx_state)", "v(shunt_state)",
           "v(guard_state)", "v(rx_state)", "v(pa_envelope)")


@dataclass
class Failure:
    check: str
    time: float
    text: str

    def __str__(self):
        return f"failed {self.check} at {self.time * 1e9:.2f} ns: {self.text}"


def runs(mask):
    """(first, last) index of each run of true values."""
    padded = np.concatenate(([False], mask, [False]))
    starts = np.flatnonzero(padded[1:] & ~padded[:-1])
    stops = np.flatnonzero(~padded[1:] & padded[:-1]) - 1
    return list(zip(starts, stops))


def load(folder):
    data = read(Path(folder) / "sequencer.txt", *COLUMNS)
    time = data["time"]
    if len(time) < 100 or np.any(np.diff(time) < 0):
        raise DataError(f"{folder}/sequencer.txt: the time column is short or not in order")
    return {name[2:-1] if name.startswith("v(") else name: data[name] for name in COLUMNS}


class Checks:
    def __init__(self, trace, counts=COUNTS, coverage=True):
        self.trace = trace
        self.time = trace["time"]
        self.vdd = float(np.median(trace["vdd"]))
        if not 1.0 < self.vdd < 2.5:
            raise DataError(f"vdd reads {self.vdd:.3g} V")
        self.half = self.vdd / 2
        self.failures = []
        self.figures = {}
        self.counts = counts
        self.coverage = coverage
        self.late = self.time >= START

    def fail(self, check, time, text):
        self.failures.append(Failure(check, float(time), text))

    def high(self, name):
        return self.trace[name] > self.half

    def level(self, name, when):
        return np.interp(when, self.time, self.trace[name])

    def at_power_down(self, when=None):
        """Each output within its tolerance of its power-down level, at each sample or at times when."""
        result = None
        for name, level in zip(OUTPUTS, POWER_DOWN):
            values = self.trace[name] if when is None else self.level(name, when)
            near = np.abs(values - level * self.vdd) <= LEVEL_TOLERANCE * self.vdd
            result = near if result is None else result & near
        return result

    def flag(self, check, mask, text, state=None, pick=max):
        """One failure for each run of samples after the start where mask holds, with the worst of a state."""
        for first, last in runs(mask & self.late):
            worst = f" ({state} {pick(self.trace[state][first:last + 1]):.4f} at worst)" if state else ""
            self.fail(check, self.time[first],
                      f"{text}{worst}, for {(self.time[last] - self.time[first]) * 1e9:.2f} ns")

    def run(self):
        self.sequence()
        self.break_before_make()
        self.power_amplifier()
        self.shunt()
        self.ready()
        self.power_down_clock()
        self.reset_outputs()
        self.failures.sort(key=lambda failure: failure.time)
        self.figures["failures"] = len(self.failures)
        return self.failures, self.figures

    # order and counts, against the reference
    def sequence(self):
        time = self.time
        self.edges = rf.crossings(time, self.trace["clk"], self.half, rising=True)
        if len(self.edges) < 10:
            raise DataError("the record has fewer than 10 clock edges")
        levels = {name: int(self.trace[name][0] > self.half) for name in INPUTS}
        if levels["rst_n"] or np.any(self.high("rst_n")[time <= START]):
            self.fail("stimulus", 0.0, "the record does not start with rst_n low for two clock cycles")
        changes = sorted((when, name, int(rising))
                         for name in INPUTS for rising in (True, False)
                         for when in rf.crossings(time, self.trace[name], self.half, rising=rising))
        for when, name, _ in changes:
            gap = np.min(np.abs(self.edges - when))
            if gap < INPUT_MARGIN:
                self.fail("stimulus", when, f"{name} moves {gap * 1e9:.2f} ns from a clock edge, so the cycle it is "
                          "sampled on is not known")

        counted = [index for index in range(len(self.edges) - 1) if self.edges[index] >= START]
        samples = [self.edges[index + 1] - SAMPLE_LEAD for index in counted]
        reference = replay(self.edges, changes, levels, samples, self.counts)
        self.reference = reference
        self.figures["cycles"] = len(samples)
        self.figures["resets"] = len(reference.resets)

        # outputs a cycle at a time
        for column, name in enumerate(OUTPUTS):
            values = self.level(name, np.array(samples))
            seen = values > self.half
            unknown = np.abs(values - self.half) < (0.5 - LEVEL_TOLERANCE) * self.vdd
            expected = np.array([outputs[column] for outputs in reference.expected], dtype=bool)
            for first, last in runs((seen != expected) | unknown):
                step = reference.sample_steps[first]
                state = "unknown" if unknown[first] else ("high" if seen[first] else "low")
                self.fail("order_and_counts", samples[first],
                          f"{name} {state} where the sequence has it {'high' if expected[first] else 'low'} "
                          f"in {step}, for {last - first + 1} cycles")

        # outputs move only on a clock edge or a reset
        moments = np.sort(np.concatenate((self.edges, rf.crossings(time, self.trace["rst_n"], self.half, rising=False))))
        for name in OUTPUTS:
            for when in rf.crossings(time, self.trace[name], self.half):
                if when < START:
                    continue
                before = moments[np.searchsorted(moments, when) - 1] if np.searchsorted(moments, when) else -1.0
                if when - before > OUTPUT_WINDOW:
                    self.fail("order_and_counts", when,
                              f"{name} moves {(when - before) * 1e9:.2f} ns after the last clock edge or reset")

        # the clock gate passes exactly the edges that the sequence needs
        gated = rf.crossings(time, self.trace["gated_clk"], self.half, rising=True)
        gated = gated[gated >= START]
        matched = np.zeros(len(gated), dtype=bool)
        for when, passed in zip(self.edges, reference.passed):
            if when < START:
                continue
            near = np.flatnonzero((gated >= when) & (gated <= when + OUTPUT_WINDOW))
            matched[near] = True
            if passed and not len(near):
                self.fail("clock_gate", when, "the gated clock misses an edge that the sequence needs")
            elif len(near) and not passed:
                self.fail("clock_gate", when, "the gated clock passes an edge in power-down with en low")
        for when in gated[~matched]:
            self.fail("clock_gate", when, "the gated clock has an edge with no clock edge before it")

        if self.coverage:
            for item in coverage_missing(reference):
                self.fail("coverage", time[-1], f"the stimulus never brings {item}")

    def break_before_make(self):
        tx_state, guard_state = self.trace["tx_state"], self.trace["guard_state"]
        guard_open = ~self.high("guard") | (guard_state < 1 - STATE_TOLERANCE)
        self.flag("break_before_make", self.high("tx_on") & guard_open, "tx_on high while the guard is open")
        self.flag("break_before_make", guard_open & (tx_state > STATE_TOLERANCE), "the guard open while M_T is not off",
                  "tx_state")
        self.figures["guard_open_tx_state_max"] = self.worst(tx_state, guard_open & self.late, max)

    def power_amplifier(self):
        tx_state, guard_state = self.trace["tx_state"], self.trace["guard_state"]
        driving = self.high("pa_en")
        self.flag("pa_en_settled", driving & (tx_state < 1 - STATE_TOLERANCE), "pa_en high before M_T has settled",
                  "tx_state", min)
        self.flag("pa_en_settled", driving & (guard_state < 1 - STATE_TOLERANCE),
                  "pa_en high while the guard is not closed", "guard_state", min)
        self.figures["pa_en_tx_state_min"] = self.worst(tx_state, driving & self.late, min)

        self.figures["tx_off_envelope_max"] = self.at_switch_off("pa_envelope", ENVELOPE_TOLERANCE,
                                                                 "pa_before_switch_off", "the PA envelope")

    def at_switch_off(self, name, tolerance, check, what):
        """The largest level of a trace at M_T's turn-offs (tx_on falling), each above tolerance a failure of check.

        A reset gives the power-down levels at once, so M_T may open under a ramping PA and with the shunt still
        off there; turn-offs under a reset are left out.
        """
        levels = []
        for when in rf.crossings(self.time, self.trace["tx_on"], self.half, rising=False):
            if when < START or self.level("rst_n", when) < self.half:
                continue
            level = float(self.level(name, when))
            levels.append(level)
            if level > tolerance:
                self.fail(check, when, f"M_T turns off with {what} at {level:.4f}")
        return max(levels) if levels else float("nan")

    def shunt(self):
        """The RX-mode shunt on before M_T turns off, and off while the PA drives."""
        shunt_state = self.trace["shunt_state"]
        self.figures["tx_off_shunt_state_max"] = self.at_switch_off("shunt_state", STATE_TOLERANCE,
                                                                    "shunt_before_switch_off", "the shunt's state")

        driving = self.high("pa_en")
        self.flag("pa_en_shunt_settled", driving & (shunt_state < 1 - STATE_TOLERANCE),
                  "pa_en high before the shunt has turned off", "shunt_state", min)
        self.figures["pa_en_shunt_state_min"] = self.worst(shunt_state, driving & self.late, min)

        low = driving & ~self.high("shunt_off") & self.late
        self.flag("pa_en_shunt_off", low, "shunt_off low while pa_en is high")
        # the time, summed over the record, that shunt_off spends low under a high pa_en
        self.figures["pa_en_shunt_off_low_ns"] = (float(np.sum(np.diff(self.time)[low[:-1]])) * 1e9
                                                  if np.any(driving & self.late) else float("nan"))

    def ready(self):
        tx_state, guard_state, rx_state = (self.trace[name] for name in ("tx_state", "guard_state", "rx_state"))
        ready = self.high("ready")
        receive = ((rx_state >= 1 - STATE_TOLERANCE) & (tx_state <= STATE_TOLERANCE)
                   & (guard_state <= STATE_TOLERANCE))
        transmit = (tx_state >= 1 - STATE_TOLERANCE) & (guard_state >= 1 - STATE_TOLERANCE)
        self.flag("ready_settled", ready & ~receive & ~transmit, "ready high outside a settled RX or TX")
        down = self.trace["bias_en"] < LEVEL_TOLERANCE * self.vdd
        self.flag("ready_settled", ready & down, "ready high in power-down")
        self.figures["ready_rx_state_min"] = self.worst(rx_state, ready & self.high("lna_en") & self.late, min)

    def power_down_clock(self):
        edges = rf.crossings(self.time, self.trace["gated_clk"], self.half, rising=True)
        edges = edges[edges >= START]
        running = edges[(self.level("en", edges) < self.half) & self.at_power_down(edges)]
        for when in running:
            self.fail("power_down_clock", when, "the gated clock runs in power-down")
        self.figures["power_down_clock_edges"] = len(running)

    def reset_outputs(self):
        deviation = {name: np.abs(self.trace[name] - level * self.vdd) for name, level in zip(OUTPUTS, POWER_DOWN)}
        tolerance = LEVEL_TOLERANCE * self.vdd
        delays = []
        for first, last in runs(~self.high("rst_n")):
            start = self.time[first] if first == 0 else rf.crossings(
                self.time[first - 1:first + 1], self.trace["rst_n"][first - 1:first + 1], self.half)[0]
            if self.time[last] - start < RESET_DELAY:
                self.fail("reset_outputs", start, "rst_n low for less than the time allowed for the outputs")
                continue
            # the time at which the last output comes within its tolerance for good
            settled = start
            for name in OUTPUTS:
                wrong = np.flatnonzero(deviation[name][first:last + 1] > tolerance)
                if len(wrong):
                    index = first + wrong[-1]
                    if index == last:
                        settled = np.inf
                        continue
                    above, below = deviation[name][index], deviation[name][index + 1]
                    settled = max(settled, self.time[index] + (self.time[index + 1] - self.time[index])
                                  * (above - tolerance) / (above - below))
            if settled - start > RESET_DELAY:
                self.fail("reset_outputs", start, f"the outputs reach their power-down levels "
                          f"{(settled - start) * 1e9:.2f} ns after rst_n falls" if np.isfinite(settled) else
                          "an output is not at its power-down level under reset")
            delays.append(settled - start)
        self.figures["reset_outputs_ns"] = max(delays) * 1e9 if delays else float("nan")

    @staticmethod
    def worst(values, mask, pick):
        return float(pick(values[mask])) if np.any(mask) else float("nan")


def check(trace, counts=COUNTS, coverage=True):
    """(failures, figures) of a record of the bench."""
    return Checks(trace, counts, coverage).run()


def bench(folder):
    """Figures of a run; each failure goes on its own line, ahead of them."""
    failures, figures = check(load(folder))
    text = "".join(f"{failure}\n" for failure in failures)
    (Path(folder) / "failures.txt").write_text(text)
    sys.stdout.write(text)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sequencer", description=__doc__)
    parser.add_argument("what", choices=["stimulus"])
    parser.add_argument("file", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    plan = Plan().build()
    args.file.write_text(plan.sources(args.vdd))
    print(f"stimulus: {len(plan.changes)} input changes over {plan.stop * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
