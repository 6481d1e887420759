"""Wall time of each bench's longest run in a sign-off folder, from the times of the files in its run folders."""

import argparse
import sys
from pathlib import Path


def run_wall(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no wall time")
    return max(times) - min(times)


def longest_runs(spec):
    """Each bench's longest run as (bench, run, seconds), longest bench first."""
    rows = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [(run.name, run_wall(run)) for run in bench.iterdir() if run.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no run folders")
        name, seconds = max(runs, key=lambda run: run[1])
        rows.append((bench.name, name, seconds))
    return sorted(rows, key=lambda row: -row[2])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/cahlux/spec")
    args = parser.parse_args()
    try:
        rows = longest_runs(args.spec)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    for bench, run, seconds in rows:
        print(f"{bench:16s} {run:14s} {seconds:6.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
