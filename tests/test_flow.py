import pytest

from meas import flow
from meas.__main__ import main, sequencer_flow
from meas.ngdata import DataError

from conftest import CASES

LIBRARY = CASES / "flow_cells.lib"
NETLIST = CASES / "flow_routed.v"


def variant(tmp_path, name, temperature=100, scale=1.0, unit="1nW"):
    """A copy of the case Liberty at another temperature, with every leakage scaled."""
    text = LIBRARY.read_text().replace("nom_temperature : 100.00000000", f"nom_temperature : {temperature}")
    text = text.replace('"1nW"', f'"{unit}"')
    text = text.replace("cell_leakage_power : 2.0000000000", f"cell_leakage_power : {2.0 * scale}")
    text = text.replace("cell_leakage_power : 30.000000000", f"cell_leakage_power : {30.0 * scale}")
    path = tmp_path / name
    path.write_text(text)
    return path


def timing(path, corner, setup, hold, electrical=0):
    path.write_text(f"corner {corner} sky130_fd_sc_hd__{corner}.lib\nsetup {setup}\nhold {hold}\nelectrical {electrical}\n")
    return path


# Cells, area and leakage

def test_netlist_cells_and_area():
    counts = flow.netlist_cells(NETLIST)
    assert counts == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}
    cells, area = flow.area(counts, LIBRARY)
    assert cells == 3
    assert area == pytest.approx(2 * 3.7536 + 25.024)


def test_leakage_is_the_cell_attribute_summed():
    library, temperature, total, _ = flow.leakage(flow.netlist_cells(NETLIST), [LIBRARY])
    # the pin-state leakage_power groups (9 and 44.3 nW) must not be taken
    assert (library, temperature, total) == (LIBRARY, 100.0, pytest.approx(2 * 2.0 + 30.0))


def test_leakage_unit_is_converted(tmp_path):
    path = variant(tmp_path, "picowatt.lib", unit="1pW")
    assert flow.leakage(flow.netlist_cells(NETLIST), [path])[2] == pytest.approx(0.034)


def test_leakage_at_the_hottest_library(tmp_path):
    cold = variant(tmp_path, "cold.lib", temperature=-40, scale=100.0)
    hot = variant(tmp_path, "hot.lib", temperature=100, scale=1.0)
    for order in ([cold, hot], [hot, cold]):
        library, temperature, total, totals = flow.leakage(flow.netlist_cells(NETLIST), order)
        assert (library, temperature, total) == (hot, 100.0, pytest.approx(34.0))
        assert list(totals) == [hot]


def test_leakage_largest_of_equally_hot_libraries(tmp_path):
    low = variant(tmp_path, "a.lib", scale=1.0)
    high = variant(tmp_path, "b.lib", scale=3.0)
    assert flow.leakage(flow.netlist_cells(NETLIST), [low, high])[:3] == (high, 100.0, pytest.approx(102.0))
    low = variant(tmp_path, "b.lib", scale=1.0)
    high = variant(tmp_path, "a.lib", scale=3.0)
    assert flow.leakage(flow.netlist_cells(NETLIST), [high, low])[:3] == (high, 100.0, pytest.approx(102.0))


def test_cell_missing_from_liberty_fails(tmp_path):
    netlist = tmp_path / "routed.v"
    netlist.write_text(NETLIST.read_text().replace("sky130_fd_sc_hd__inv_1 output7", "sky130_fd_sc_hd__buf_2 output7"))
    with pytest.raises(DataError, match="no cell sky130_fd_sc_hd__buf_2"):
        flow.leakage(flow.netlist_cells(netlist), [LIBRARY])


def test_liberty_without_leakage_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text().replace("cell_leakage_power : 30.000000000;", ""))
    with pytest.raises(DataError, match="sky130_fd_sc_hd__dfrtp_1 has no area or no cell_leakage_power"):
        flow.liberty_cells(path)
    path.write_text(LIBRARY.read_text().replace("nom_temperature : 100.00000000;", ""))
    with pytest.raises(DataError, match="nom_temperature"):
        flow.leakage(flow.netlist_cells(NETLIST), [path])


def test_netlist_garbled_fails(tmp_path):
    path = tmp_path / "routed.v"
    path.write_text(NETLIST.read_text() + "module other (a);\nendmodule\n")
    with pytest.raises(DataError, match="2 modules"):
        flow.netlist_cells(path)
    path.write_text("module sequencer (a);\n input a;\nendmodule\n")
    with pytest.raises(DataError, match="no cell instances"):
        flow.netlist_cells(path)
    with pytest.raises(DataError, match="no such file"):
        flow.netlist_cells(tmp_path / "missing.v")


# Slack at each corner

def test_worst_slack_in_both_orders(tmp_path):
    slow = timing(tmp_path / "timing_slow.txt", "slow", 2.5, 0.6)
    fast = timing(tmp_path / "timing_fast.txt", "fast", 5.0, 0.15)
    for order in ([slow, fast], [fast, slow]):
        corners, setup, hold = flow.worst_timing(order)
        assert (setup, hold) == (2.5, 0.15)
        assert corners["slow"][1:3] == (2.5, 0.6)
    slow = timing(tmp_path / "timing_slow.txt", "slow", 5.0, 0.15)
    fast = timing(tmp_path / "timing_fast.txt", "fast", 2.5, 0.6)
    for order in ([slow, fast], [fast, slow]):
        assert flow.worst_timing(order)[1:] == (2.5, 0.15)


def test_negative_slack_is_kept(tmp_path):
    paths = [timing(tmp_path / "timing_slow.txt", "slow", -0.25, 0.3), timing(tmp_path / "timing_fast.txt", "fast", 1.0, -0.01)]
    assert flow.worst_timing(paths)[1:] == (-0.25, -0.01)


def test_unconstrained_slack_fails(tmp_path):
    path = timing(tmp_path / "timing_slow.txt", "slow", 1e30, 0.3)
    with pytest.raises(DataError, match="no path was constrained"):
        flow.worst_timing([path])


def test_garbled_timing_fails(tmp_path):
    path = timing(tmp_path / "timing_slow.txt", "slow", "2.5x", 0.3)
    with pytest.raises(DataError, match="not a number"):
        flow.worst_timing([path])
    path.write_text("corner slow sky130_fd_sc_hd__slow.lib\nsetup 2.5\nelectrical 0\n")
    with pytest.raises(DataError, match="no hold line"):
        flow.worst_timing([path])
    with pytest.raises(DataError, match="no corner was timed"):
        flow.worst_timing([])


# Routing and DRC

def test_route_counts_are_the_last_and_the_larger(tmp_path):
    log, report = tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 1.\n"
                   "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 0 net violations.\n")
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert flow.route_violations(log, report) == (2, 0)
    report.write_text("")
    assert flow.route_violations(log, report) == (1, 0)


def test_route_log_without_counts_fails(tmp_path):
    log, report = tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(DataError, match="no detailed route violation count"):
        flow.route_violations(log, report)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(DataError, match="no antenna net violation count"):
        flow.route_violations(log, report)
    report.unlink()
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(DataError, match="no such file"):
        flow.route_violations(log, report)


def test_klayout_count(tmp_path):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text("7\n")
    assert flow.klayout_violations(path) == 7
    path.write_text("grep: no such file\n")
    with pytest.raises(DataError, match="not a count"):
        flow.klayout_violations(path)


# The bench's figures from a whole run folder

def run_folder(tmp_path, monkeypatch, corners=("slow", "fast")):
    kit = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    kit.mkdir(parents=True)
    variant(kit, "sky130_fd_sc_hd__tt_025C_1v80.lib", temperature=25, scale=0.1)
    variant(kit, "sky130_fd_sc_hd__ff_100C_1v95.lib", temperature=100, scale=2.0)
    variant(kit, "sky130_fd_sc_hd__ss_100C_1v60.lib", temperature=100, scale=1.0)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "run"
    base = [folder / "orfs" / kind / "sky130hd" / "sequencer" / "base" for kind in ("logs", "reports", "results")]
    for path in base:
        path.mkdir(parents=True)
    logs, reports, results = base
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 1 net violations.\n")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_drc_count.rpt").write_text("2\n")
    (results / "6_final.v").write_text(NETLIST.read_text())
    for corner, setup, hold in (("slow", 3.1, 0.56), ("fast", 5.1, 0.16)):
        if corner in corners:
            timing(folder / f"timing_{corner}.txt", corner, setup, hold)
    return folder


def test_bench_figures(tmp_path, monkeypatch, capsys):
    figures = sequencer_flow(run_folder(tmp_path, monkeypatch))
    assert figures["violations"] == 3
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (3.1, 0.16)
    assert (figures["setup_slack_slow_ns"], figures["hold_slack_fast_ns"]) == (3.1, 0.16)
    assert figures["cells"] == 3
    assert figures["area_um2"] == pytest.approx(32.5312)
    assert figures["leakage_nw"] == pytest.approx(68.0)
    assert "sky130_fd_sc_hd__ff_100C_1v95.lib (100 C)" in capsys.readouterr().out


def test_bench_needs_both_corners(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch, corners=("slow",))
    assert main(["sequencer_flow", "--dir", str(folder)]) == 1
    assert "corner fast was not timed" in capsys.readouterr().err
