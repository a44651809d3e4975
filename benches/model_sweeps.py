#!/usr/bin/env python3
"""Band and compression sweeps of the Verilog-A model, each corner fitted by the model bench's own runs."""

import argparse
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from meas import fit, model, rf
from meas.ngdata import DataError, read

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
OUT = ROOT / "build" / "sweeps"
BAND_COLUMNS = ("rx_gain_db", "nf_db", "s11_db", "tx_loss_db", "tx_isolation_db", "rx_tx_isolation_db")
PRINTED_GHZ = (1.0, 1.5, 2.0, 2.2, 2.4, 2.44, 2.484, 2.7, 3.0, 3.5, 4.0, 4.5, 5.0)


def fitted(corner):
    """The model bench at one corner through signoff, and the fit it recorded."""
    out = OUT / "runs" / corner
    shutil.rmtree(out, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", "signoff/shivra.toml", "model", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (OUT / f"signoff_{corner}.log").write_text(done.stdout + done.stderr)
    record = out / "spec" / "model" / corner / "fit.json"
    if done.returncode != 0 or not record.is_file():
        raise DataError(f"the model bench failed at {corner}; see {OUT / f'signoff_{corner}.log'}")
    return json.loads(record.read_text()), out


def band_columns(response, inoise, temp):
    return {"rx_gain_db": rf.db(response["rx_gain"]), "nf_db": rf.noise_figure_db(inoise, rf.Z0, temp),
            "s11_db": rf.db(response["s11"]), "tx_loss_db": -rf.db(response["tx_gain"]),
            "tx_isolation_db": -rf.db(response["tx_gate"]), "rx_tx_isolation_db": -rf.db(response["rx_tx"])}


def write_table(path, header, rows, note):
    lines = [f"# {note}", " ".join(header)]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep(corner):
    record, out = fitted(corner)
    run = out / "spec" / "model" / corner
    # the model's decks load it through the run's own start-up file, as under signoff
    where = model.Corner(OUT / corner, corner, record["temp"], record["vdd"], startup=out / "spice")
    response, inoise, gains = model.run_model(where, record["params"], OUT / corner)
    measured, measured_noise = model.small_signal(read(run / "rx" / "rx_ac.txt", "frequency", "vport", "vout", "vtx"),
                                                  read(run / "tx" / "tx_ac.txt", "frequency", "vload", "vgate"),
                                                  read(run / "rx" / "rx_noise.txt", "frequency", "inoise_spectrum"))
    frequency = model.SWEEP
    ours = band_columns(response, inoise, where.temp)
    theirs = band_columns(measured, measured_noise, where.temp)
    header = ["frequency_ghz", *BAND_COLUMNS, *[f"transistor_{name}" for name in BAND_COLUMNS]]
    rows = np.column_stack([frequency / 1e9, *[ours[name] for name in BAND_COLUMNS],
                            *[theirs[name] for name in BAND_COLUMNS]])
    note = (f"model fitted at {corner} by `signoff sim signoff/shivra.toml model --corner {corner}`, "
            "beside the transistors it was fitted to (extracted switches, other blocks from their schematics)")
    write_table(OUT / f"band_{corner}.txt", header, rows, note)

    small, large = gains[:, 0], gains[:, 1]
    drops = small - large
    p1db = fit.compression_point(model.MODEL_DBM, drops)
    compression = np.column_stack([model.MODEL_DBM, large, model.MODEL_DBM + large, drops])
    write_table(OUT / f"compression_{corner}.txt", ["pin_dbm", "gain_db", "pout_dbm", "drop_db"], compression,
                f"{note}; TX input 1 dB compression point {p1db:.2f} dBm")
    transistor_gain = rf.at(frequency, rf.db(measured["tx_gain"]))
    points = [(float(level), transistor_gain - drop, float(level) + transistor_gain - drop, drop)
              for level, drop in sorted((float(k), v) for k, v in record["transistor"]["drops"].items())]
    write_table(OUT / f"compression_transistor_{corner}.txt", ["pin_dbm", "gain_db", "pout_dbm", "drop_db"], points,
                f"transistors at {corner}, the model bench's own TX runs (extracted switches); 1 dB point "
                f"{record['transistor']['p1db_dbm']:.2f} dBm")
    return record, ours, theirs, compression, points, p1db


def report(corner, result):
    record, ours, theirs, compression, points, p1db = result
    frequency = model.SWEEP / 1e9
    print(f"== {corner}: band sweep of the model, transistors in brackets (build/sweeps/band_{corner}.txt)")
    print("GHz    " + " ".join(f"{name:>22}" for name in BAND_COLUMNS))
    for ghz in PRINTED_GHZ:
        index = int(np.argmin(np.abs(frequency - ghz)))
        print(f"{ghz:<6g} " + " ".join(f"{ours[name][index]:>12.2f} ({theirs[name][index]:7.2f})" for name in BAND_COLUMNS))
    print(f"== {corner}: TX compression of the model at 2.44 GHz (build/sweeps/compression_{corner}.txt)")
    print("pin_dbm  gain_db  pout_dbm  drop_db")
    for pin, gain, pout, drop in compression:
        if pin % 2 == 0 or abs(pin - p1db) < 0.5:
            print(f"{pin:7.1f} {gain:8.3f} {pout:9.2f} {drop:8.3f}")
    print(f"model P1dB {p1db:.2f} dBm, transistors {record['transistor']['p1db_dbm']:.2f} dBm; transistor points:")
    for pin, gain, pout, drop in points:
        print(f"{pin:7.1f} {gain:8.3f} {pout:9.2f} {drop:8.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner to sweep (default: all four)")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    OUT.mkdir(parents=True, exist_ok=True)
    # two corners at a time, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(sweep, corner) for corner in corners}
    failures = []
    for corner, future in futures.items():
        try:
            report(corner, future.result())
        except (DataError, ValueError) as error:
            failures.append(f"{corner}: {error}")
    for failure in failures:
        print(f"FAILED {failure}")
    print(f"{len(corners) - len(failures)} corners swept, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
