"""Wall time of each bench run of a sign-off, from its run folder (CI prints it after each configuration).

python3 benches/run_times.py build/signoff/shivra/spec

A run's time is from the first file written in its folder (the deck or the command's wrappers) to the last
(the data, the post-processing log). Mismatch samples of one corner are summed, with their count.
"""
import sys
from collections import defaultdict
from pathlib import Path


def span(folder):
    times = [path.lstat().st_mtime for path in folder.iterdir()]
    if not times:
        raise SystemExit(f"run_times: {folder} is empty")
    return max(times) - min(times)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 benches/run_times.py SPEC_FOLDER")
    spec = Path(argv[0])
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"run_times: no bench runs under {spec}")
    table = defaultdict(dict)
    corners = []
    for bench in benches:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, _, sample = run.name.partition("_sample_")
            if corner not in corners:
                corners.append(corner)
            seconds, count = table[bench.name].get((corner, bool(sample)), (0.0, 0))
            table[bench.name][(corner, bool(sample))] = (seconds + span(run), count + 1)
    print("| Bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, runs in table.items():
        cells = []
        for corner in corners:
            parts = []
            if (corner, False) in runs:
                parts.append(f"{runs[(corner, False)][0]:.0f} s")
            if (corner, True) in runs:
                seconds, count = runs[(corner, True)]
                parts.append(f"{count} samples {seconds:.0f} s")
            cells.append(", ".join(parts))
        print(f"| {bench} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
