import numpy as np
import pytest

from meas import logic
from meas.__main__ import pd_current
from meas.ngdata import DataError

from conftest import CASES
from test_meas import write


# cells and their transistors

def test_cells_of_the_flows_cdl():
    counts = logic.cdl_cells(CASES / "logic_cells.cdl")
    assert counts == {"test_inv": 2, "test_nand": 1, "test_tap": 1}


def test_widths_in_the_kits_units():
    transistors = logic.kit_transistors(CASES / "logic_cells.spice", {"test_inv", "test_nand", "test_tap"})
    assert transistors["test_inv"] == [("n", pytest.approx(0.65)), ("p", pytest.approx(1.0))]
    assert sorted(transistors["test_nand"]) == [("n", pytest.approx(0.42)), ("n", pytest.approx(0.42)),
                                                ("p", pytest.approx(1.0)), ("p", pytest.approx(2.0))]
    assert transistors["test_tap"] == []


def test_diffusion_bound_counts_both_sides_of_every_transistor():
    counts = logic.cdl_cells(CASES / "logic_cells.cdl")
    totals = logic.diffusion(counts, logic.kit_transistors(CASES / "logic_cells.spice", set(counts)))
    extent = logic.EXTENT_UM
    n_widths = [0.65, 0.65, 0.42, 0.42]
    p_widths = [1.0, 1.0, 2.0, 1.0]
    for polarity, widths in (("n", n_widths), ("p", p_widths)):
        area, perimeter = totals[polarity]
        assert area == pytest.approx(sum(2 * width * extent for width in widths))
        assert perimeter == pytest.approx(sum(2 * (width + 2 * extent) for width in widths))


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(DataError, match="no cell test_missing"):
        logic.kit_transistors(CASES / "logic_cells.spice", {"test_inv", "test_missing"})


def test_unknown_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt test_odd A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1u l=0.5u\n.ends\n")
    with pytest.raises(DataError, match="does not know"):
        logic.kit_transistors(path, {"test_odd"})


def test_garbled_width_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt test_odd A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1x5u l=0.5u\n.ends\n")
    with pytest.raises(DataError, match="not a number"):
        logic.kit_transistors(path, {"test_odd"})


def test_cdl_with_two_subcircuits_fails(tmp_path):
    path = tmp_path / "block.cdl"
    path.write_text(".SUBCKT a x\nX1 x c\n.ENDS\n.SUBCKT b x\nX1 x c\n.ENDS\n")
    with pytest.raises(DataError, match="2 subcircuits"):
        logic.cdl_cells(path)


# power-down current of the macro

# the synthetic clock's last fall, its last rise, and the record's end
STOP, HIGH, END = 35 * 31.25e-9, 2e-6, 2.9e-6


def clock_wave(time, running):
    return np.where(running & (np.mod(time, 31.25e-9) >= 15.625e-9), 1.98, 0.0)


def logic_record(folder, idle=250e-9, idle_high=200e-9, clocked=400e-9, drift=0.0, guard_low_in_pause=False,
                 run_on=False, stays_low=False):
    """A sequencer record: the clock runs 35 cycles and stops low, then rises at 2 us and stays high (or runs on
    to the end, or stays low); bias_en is high from 0.3 to 1 us, guard high outside that span; the current is
    clocked while the clock runs, idle in the low pause (rising by drift each 0.9 us) and idle_high in the
    high one."""
    time = np.arange(0, END, 0.1e-9)
    running = (time < STOP) | run_on
    clock = clock_wave(time, running)
    if not (run_on or stays_low):
        clock = np.where(time >= HIGH, 1.98, clock)
    bias = np.where((time > 0.3e-6) & (time < 1e-6), 1.98, 0.0)
    guard = 1.98 - bias
    if guard_low_in_pause:
        guard = np.where((time > 1.5e-6) & (time < 1.6e-6), 0.0, guard)
    current = np.where(running, clocked, idle + drift * (time - STOP) / 0.9e-6)
    current = np.where((time >= HIGH) & ~running, idle_high, current)
    write(folder / "logic.txt", ["time", "idd", "vclock", "vbias_en", "vguard", "vready"],
          np.column_stack([time, current, clock, bias, guard, np.zeros_like(time)]))


def clock_record(folder, running=300e-9, settling=900e-9, bias_high=False):
    """The clock-running record: the clock runs from reset to 640 ns with en low, the current settling
    from settling to running over the first 200 ns."""
    time = np.arange(0, 640e-9, 0.1e-9)
    current = np.where(time < 200e-9, settling, running)
    bias = np.full_like(time, 1.98 if bias_high else 0.0)
    write(folder / "clock.txt", ["time", "idd", "vclock", "vbias_en", "vguard", "vready"],
          np.column_stack([time, current, clock_wave(time, time >= 0), bias, np.full_like(time, 1.98),
                           np.zeros_like(time)]))


def power_down_folder(folder, analog=0.1e-6, bound=(4e-9, 8e-9), **record):
    time = np.linspace(0, 400e-9, 401)
    write(folder / "supply.txt", ["time", "ivdd", "ivddh", "iiref", "viref_pin", "im1"],
          np.column_stack([time, analog / 2 * np.ones_like(time), analog / 2 * np.ones_like(time),
                           np.zeros_like(time), 1.98 * np.ones_like(time), np.zeros_like(time)]))
    write(folder / "junctions.txt", ["time", "in", "ip"], [[0, 0, 0], [20e-9, *bound]])
    clock_record(folder, **{key: record.pop(key) for key in ("running", "bias_high") if key in record})
    logic_record(folder, **record)
    return folder


def test_power_down_sums_the_macro(tmp_path):
    figures = pd_current(power_down_folder(tmp_path))
    assert figures["idd_analog_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["idd_logic_clock_low_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["idd_logic_clock_high_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idd_logic_clock_running_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["idd_logic_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["logic_junction_bound_ua"] == pytest.approx(0.012, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.412, rel=1e-3)
    assert figures["idd_logic_drift_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("low, high, running, worst", [(0.26, 0.2, 0.1, 0.26), (0.2, 0.26, 0.1, 0.26),
                                                       (0.1, 0.2, 0.26, 0.26)])
def test_logic_takes_the_worst_clock(tmp_path, low, high, running, worst):
    figures = pd_current(power_down_folder(tmp_path, idle=low * 1e-6, idle_high=high * 1e-6, running=running * 1e-6))
    assert figures["idd_logic_ua"] == pytest.approx(worst, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.1 + worst + 0.012, rel=1e-3)


def test_idle_is_taken_at_the_end_of_the_pause(tmp_path):
    figures = pd_current(power_down_folder(tmp_path, drift=90e-9))
    # the window is the last 40 % after the clock's last fall, and its halves' means lie half a window apart
    pause_end = HIGH
    window = 0.4 * (pause_end - STOP)
    slope = 0.09 / 0.9e-6
    assert figures["idd_logic_clock_low_ua"] == pytest.approx(0.25 + slope * (pause_end - window / 2 - STOP), rel=1e-3)
    assert figures["idd_logic_drift_ua"] == pytest.approx(slope * window / 2, rel=1e-2)


def test_outputs_leaving_power_down_fail(tmp_path):
    with pytest.raises(DataError, match="leave their power-down levels"):
        pd_current(power_down_folder(tmp_path, guard_low_in_pause=True))


def test_record_whose_clock_never_stops_fails(tmp_path):
    with pytest.raises(DataError, match="stop high|stay stopped"):
        pd_current(power_down_folder(tmp_path, run_on=True))


def test_record_whose_clock_never_stops_high_fails(tmp_path):
    with pytest.raises(DataError, match="does not stop high"):
        pd_current(power_down_folder(tmp_path, stays_low=True))


def test_running_clock_is_taken_after_its_start(tmp_path):
    # the first 200 ns draw three times the settled current, and the second half of the record none of it
    assert pd_current(power_down_folder(tmp_path, running=300e-9))["idd_logic_clock_running_ua"] == \
        pytest.approx(0.3, rel=1e-3)


def test_outputs_away_from_power_down_with_the_clock_running_fail(tmp_path):
    with pytest.raises(DataError, match="with the clock running"):
        pd_current(power_down_folder(tmp_path, bias_high=True))


def test_forward_junction_bound_fails(tmp_path):
    with pytest.raises(DataError, match="not reverse biased"):
        pd_current(power_down_folder(tmp_path, bound=(-1e-6, 1e-9)))


def test_missing_logic_record_fails(tmp_path):
    power_down_folder(tmp_path)
    (tmp_path / "logic.txt").unlink()
    with pytest.raises(DataError, match="no such file"):
        pd_current(tmp_path)
