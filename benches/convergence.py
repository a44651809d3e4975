"""Large-signal benches at half their step limit and with Gear integration, beside the sign-off setting.

python3 benches/convergence.py [--corners tt ss_hot ...] [--benches tx_compression sequence tx_stress rx_blocker switch_stress]
Each bench first runs as in sign-off (signoff sim); the script then reruns that run's deck twice with the
step and the step limit halved, and with method=gear, and prints each figure of the three runs and the
largest difference. The tables go to build/convergence/.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/shivra.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TEMPERATURES = {"tt": "27", "ss_hot": "125", "ss_cold": "-40", "ff_cold": "-40"}
BENCHES = ["tx_compression", "sequence", "tx_stress", "rx_blocker", "switch_stress"]
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def half_step(deck):
    match = TRAN.search(deck)
    if match is None:
        raise SystemExit("convergence: no tran line of four fields in the deck")
    step, stop, start, limit = match.groups()
    line = f"tran {seconds(step) / 2:.6g} {stop} {start} {seconds(limit) / 2:.6g}"
    return deck[:match.start()] + line + deck[match.end():]


def gear(deck):
    match = TRAN.search(deck)
    if match is None:
        raise SystemExit("convergence: no tran line of four fields in the deck")
    return deck[:match.start()] + "option method=gear\n" + deck[match.start():]


def decks(bench, base):
    """[(deck, body)] of a bench's run folder: each deck that holds a transient, and the file of benches/ that
    the deck includes as its body, or None where the deck is whole (a plain deck bench's run.sp)."""
    if bench == "sequence":
        return [(name, name) for name in ("sequence_static.sp", "sequence_tran.sp")]
    if bench in ("tx_stress", "switch_stress"):
        cases = sorted(base.glob("case_*.sp"), key=lambda path: int(path.stem.split("_")[1]))
        if not cases:
            raise SystemExit(f"convergence: no case decks in {base}")
        # switch_stress writes its transient into each case deck, around a body without one
        return [(path.name, "tx_stress.sp" if bench == "tx_stress" else None) for path in cases]
    return [("run.sp", None)]


def inline_body(folder, base, deck, body_name):
    """A command bench's wrapper includes its body from benches/ and its corner from the sign-off run; point
    both into this folder, so that the body can be edited."""
    wrapper = (folder / deck).read_text().replace(str(base), str(folder))
    body_path = ROOT / "benches" / body_name
    body = re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include {(body_path.parent / m.group(1)).resolve()}",
                  body_path.read_text(), flags=re.MULTILINE)
    body_copy = folder / f"body_{deck}"
    body_copy.write_text(body)
    (folder / deck).write_text(wrapper.replace(str(body_path), str(body_copy)))
    return body_copy


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run_variant(bench, corner, base, variant, edit):
    folder = ROOT / "build" / "convergence" / bench / corner / variant
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(base, folder, symlinks=True)
    # every deck that holds a transient is rerun: both of the sequence's, each case of tx_stress and switch_stress
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(base.parents[2] / "spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_TEMP=TEMPERATURES[corner])
    for output in ("large.txt", "sequence.txt", "final.txt", "final_ac.txt", "blocker.raw", *folder.glob("case_*.raw")):
        (folder / output).unlink(missing_ok=True)
    for name, body in decks(bench, base):
        deck = inline_body(folder, base, name, body) if body else folder / name
        deck.write_text(edit(deck.read_text()))
        # the stress posts read each run's listing from the log of its deck's name
        log = folder / f"{Path(name).stem}.log"
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  env=environment, timeout=3600)
        if done.returncode != 0 or re.search(r"error|timestep too small", log.read_text(), re.IGNORECASE):
            raise SystemExit(f"convergence: ngspice failed on {bench} {corner} {variant}; see {log}")
        if bench in ("tx_stress", "switch_stress"):
            (folder / "stress.raw").rename(folder / f"{Path(name).stem}.raw")
    measured = subprocess.run([sys.executable, "-m", "meas", bench, "--dir", str(folder)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    if measured.returncode != 0:
        raise SystemExit(f"convergence: meas {bench} failed on {corner} {variant}: {measured.stderr.strip()}")
    return figures(measured.stdout)


def signoff_folder(bench):
    return ROOT / "build" / "convergence" / f"signoff_{bench}"


def run_bench(bench, corners):
    """The sign-off run of one bench at the corners, as signoff sim prints it: {corner: {figure: value}}."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(signoff_folder(bench))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim prints "BENCH CORNER: name=value, ..."
    runs = {}
    for corner in corners:
        line = next((l for l in done.stdout.splitlines() if l.startswith(f"{bench} {corner}: ")), "")
        runs[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
        if not runs[corner]:
            raise SystemExit(f"convergence: signoff sim {bench} gave no figures at {corner}:\n{done.stdout}{done.stderr}")
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args()
    results = {}
    for bench in args.benches:
        signoff = run_bench(bench, args.corners)
        jobs = [(corner, variant, edit) for corner in args.corners for variant, edit in (("half", half_step), ("gear", gear))]

        def variant_run(job):
            corner, variant, edit = job
            base = signoff_folder(bench) / "spec" / bench / corner
            return run_variant(bench, corner, base, variant, edit)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            variants = dict(zip([(c, v) for c, v, _ in jobs], pool.map(variant_run, jobs)))
        for corner in args.corners:
            results[bench, corner] = {"signoff": signoff[corner], "half": variants[corner, "half"],
                                      "gear": variants[corner, "gear"]}

    lines = ["| Bench | Corner | Figure | Sign-off | Half step | Gear | Largest difference |",
             "|---|---|---|---|---|---|---|"]
    for (bench, corner), runs in results.items():
        # step counts follow the step limit by design, so they are not compared
        for name, value in ((n, v) for n, v in runs["signoff"].items() if not n.startswith("steps_")):
            others = [runs[variant].get(name) for variant in ("half", "gear")]
            if None in others:
                raise SystemExit(f"convergence: {name} missing from a variant of {bench} at {corner}")
            spread = max(abs(other - value) for other in others)
            lines.append(f"| {bench} | {corner} | {name} | {value:.4g} | {others[0]:.4g} | {others[1]:.4g} | {spread:.3g} |")
    table = "\n".join(lines) + "\n"
    (ROOT / "build" / "convergence").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "convergence" / "table.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
