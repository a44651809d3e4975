import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import CASES, ROOT

OUTPUT_FORCE = "rst_n ? mode_q : mode_outputs(POWER_DOWN);"
MODE_RESET = "            mode_q <= mode_outputs(POWER_DOWN);\n        end else begin"
TRANSMIT_ENTRY = "else if (count_done)  state_next = TRANSMIT;"
POWER_DOWN_OUTPUTS = "default:       mode_outputs = 7'b0010000;"


ROUTED = Path("build/flow/orfs/results/sky130hd/sequencer/base/6_final.v")


def run_bench(tmp_path, rtl_change=None, testbench_change=None, path=None, view="rtl", netlist=None):
    """The reset bench on a copy of the project's RTL, with one change of text, as a fresh project root; the
    routed view takes the netlist text given, or none."""
    for name in ("rtl/sequencer.sv", "rtl/sequencer_reset_tb.sv", "benches/sequencer_reset.sh"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    if netlist is not None:
        (tmp_path / ROUTED).parent.mkdir(parents=True)
        (tmp_path / ROUTED).write_text(netlist)
    for name, change in (("rtl/sequencer.sv", rtl_change), ("rtl/sequencer_reset_tb.sv", testbench_change)):
        if change:
            text = (tmp_path / name).read_text()
            assert text.count(change[0]) == 1, f"{change[0]!r} is not once in {name}"
            (tmp_path / name).write_text(text.replace(*change))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if path is not None:
        environment["PATH"] = path
    done = subprocess.run(["bash", "benches/sequencer_reset.sh", view], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    return done, {name: int(value) for name, value in figures.items()}


def test_clean_design_resets_every_state(tmp_path):
    done, figures = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] == 0 and figures["wrong_levels"] == 0
    states = re.findall(r"^state (\w+): reset$", done.stdout, re.M)
    assert len(states) == 11 and len(set(states)) == 11
    assert {"POWER_DOWN", "SHUNT_ON", "SWITCH_OFF"} <= set(states)


def test_outputs_left_to_the_registers_in_reset_are_unknown(tmp_path):
    done, figures = run_bench(tmp_path, rtl_change=(OUTPUT_FORCE, "mode_q;"))
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] > 0


def test_output_register_left_out_of_reset_is_caught(tmp_path):
    done, figures = run_bench(tmp_path, rtl_change=(MODE_RESET, "        end else begin"))
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] > 0 and figures["wrong_levels"] > 0
    assert re.search(r"FAIL reset in TRANSMIT .*: pa_en is 1 .* just after release", done.stdout)


def test_shunt_off_high_in_power_down_is_caught(tmp_path):
    # the shunt off in power-down: its power-down level is 0
    done, figures = run_bench(tmp_path, rtl_change=(POWER_DOWN_OUTPUTS, "default:       mode_outputs = 7'b0110000;"))
    assert done.returncode == 0, done.stderr
    assert figures["wrong_levels"] > 0 and figures["unknown_outputs"] == 0
    assert re.search(r"FAIL .*: shunt_off is 1 .* reset asserted, power-down level is 0", done.stdout)


def test_state_never_reached_fails(tmp_path):
    done, _ = run_bench(tmp_path, rtl_change=(TRANSMIT_ENTRY, "else if (count_done)  state_next = SWITCH_ON;"))
    assert done.returncode != 0
    assert "never reached" in done.stdout + done.stderr


def test_missing_count_line_fails(tmp_path):
    done, _ = run_bench(tmp_path, testbench_change=('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    assert done.returncode != 0
    assert "no unknown_outputs line" in done.stderr


def test_rtl_that_does_not_compile_fails(tmp_path):
    done, _ = run_bench(tmp_path, rtl_change=("endmodule", "endmodul"))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_missing_icarus_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "mkdir", "cat", "grep", "vvp"):
        os.symlink(shutil.which(name), tools / name)
    done, _ = run_bench(tmp_path, path=str(tools))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_kit_flop_resets_on_a_level_held_from_the_start(tmp_path):
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "flop_reset_level",
                               "-o", str(tmp_path / "flop.vvp"), "-l", str(verilog / "primitives.v"),
                               "-l", str(verilog / "sky130_fd_sc_hd.v"), str(CASES / "flop_reset_level.sv")],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "flop.vvp")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "q in reset = 0" in done.stdout and "q after release = 0" in done.stdout


# the same test on the routed netlist of make flow, beside the RTL reference

def routed_netlist():
    path = ROOT / ROUTED
    assert path.is_file(), f"{path} is missing; make flow builds it"
    return path.read_text()


def test_routed_netlist_resets_every_state(tmp_path):
    done, figures = run_bench(tmp_path, view="routed", netlist=routed_netlist())
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] == 0 and figures["wrong_levels"] == 0 and figures["diverged"] == 0
    assert len(set(re.findall(r"^state (\w+): reset$", done.stdout, re.M))) == 11
    # the RTL's listed case passes on the kit's flop models, and the routed view lists its own
    assert not re.search(r"(FAIL|MISS).*rst_n low from the start", done.stdout)
    assert re.search(r"MISS \(listed\) power-up, clock stopped high", done.stdout)


def test_routed_netlist_that_leaves_the_reference_fails(tmp_path):
    # the cells that drive pa_en and ready swapped, whatever their pins
    header, body = routed_netlist().split(");", 1)
    swapped = body.replace("(pa_en)", "(swap)").replace("(ready)", "(pa_en)").replace("(swap)", "(ready)")
    assert swapped != body
    done, _ = run_bench(tmp_path, view="routed", netlist=header + ");" + swapped)
    assert done.returncode != 0
    assert "left the reference" in done.stdout + done.stderr


def test_routed_view_without_netlist_fails(tmp_path):
    done, _ = run_bench(tmp_path, view="routed")
    assert done.returncode != 0
    assert "no routed netlist" in done.stderr
