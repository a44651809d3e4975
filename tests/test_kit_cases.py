import os
import re
import select
import shutil
import subprocess
import time

import pytest

from conftest import CASES


def kit_case(folder, case, corner="tt", lines=(), override=None):
    """A case deck with the kit's models of a corner and more lines after its title, and optionally a
    control line ahead of op."""
    root, kit = os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A")
    library = f"{root}/{kit}/libs.tech/combined/sky130.lib.spice"
    if shutil.which("ngspice") is None or not os.path.isfile(library):
        pytest.fail("ngspice or the kit's combined models are missing")
    title, rest = (CASES / case).read_text().split("\n", 1)
    if override:
        rest = rest.replace("\nop\n", f"\n{override}\nop\n")
    (folder / case).write_text("\n".join([title, f".lib {library} {corner}", *lines, rest]))
    return folder / case


def test_kit_junction_alone_is_singular(tmp_path):
    # line-buffered, since the run never ends by itself
    process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(kit_case(tmp_path, "pw2dn_reverse.sp"))], cwd=tmp_path, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    seen, deadline = "", time.monotonic() + 60
    try:
        while time.monotonic() < deadline and "singular matrix" not in seen and process.poll() is None:
            if select.select([process.stdout], [], [], 1)[0]:
                seen += process.stdout.readline()
    finally:
        process.kill()
        process.wait()
    assert re.search(r"singular matrix:\s+check node body", seen), seen


def test_junction_without_series_resistance_converges(tmp_path):
    deck = kit_case(tmp_path, "pw2dn_reverse.sp", override="altermod xd:diodeint rs=0")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"v\(body\) = (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert "singular" not in done.stdout + done.stderr
    assert 1e-9 < float(found.group(1)) < 1e-6


def phases(folder, bias):
    """The drain's phase against the source in .ac and in a 1 mV transient, in degrees."""
    deck = kit_case(folder, "off_switch_zero_bias.sp", corner="ss", lines=[".temp 125", f".param bias={bias}"])
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    ac = re.search(r"ph\(v\(d\)\)\*180/pi = (\S+)", done.stdout)
    tones = re.findall(r"^\s*1\s+2\.44e\+?0?9\s+\S+\s+(\S+)", done.stdout, re.MULTILINE)
    assert ac and len(tones) == 2, done.stdout + done.stderr
    return float(ac.group(1)), float(tones[0]) - float(tones[1])


def test_off_switch_reads_differently_in_ac_at_zero_bias(tmp_path):
    ac, transient = phases(tmp_path, 0)
    assert abs(ac - transient) > 0.2
    ac, transient = phases(tmp_path, 0.5)
    assert abs(ac - transient) < 0.02


def test_altermod_takes_only_its_first_parameter(tmp_path):
    # why every deck writes one altermod line for each parameter of the well junctions
    deck = kit_case(tmp_path, "altermod_first_parameter.sp")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(kit|one_line|cj_alone|cjsw_too) (\S+)$", done.stdout, re.MULTILINE))
    assert len(values) == 4, done.stdout + done.stderr
    farads = {name: float(value) for name, value in values.items()}
    assert farads["kit"] == pytest.approx(418.5, rel=0.01)
    assert farads["one_line"] == pytest.approx(farads["kit"], rel=1e-6)
    assert farads["cj_alone"] < 0.2 * farads["kit"]
    assert abs(farads["cjsw_too"]) < 1e-3


def test_kit_junction_beside_extraction_counts_the_well_twice(tmp_path):
    # why the benches take the well junctions' capacitance from the extraction alone (cj=0, cjsw=0)
    deck = kit_case(tmp_path, "well_junction_double_count.sp")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"= (\S+)", done.stdout)
    assert len(found) >= 2, done.stdout + done.stderr
    alone, beside = float(found[-2]), float(found[-1])
    assert alone == pytest.approx(418.5, rel=0.01)
    assert beside - alone == pytest.approx(226.05, rel=0.01)
