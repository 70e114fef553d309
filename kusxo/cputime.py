"""Simulation time of each bench in a signoff run, from the ngspice logs."""

import argparse
import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


# Logs of the scripts that signoff runs around the decks
SCRIPT_LOGS = {"command.log", "post.log"}


def bench_times(spec):
    """Runs and summed analysis seconds for each bench folder under spec.

    A run folder holds one ngspice log for a deck bench (run.log) and several
    for a command bench (one a deck, subfolders included). Every one of them
    must carry its analysis time. A command bench that simulates nothing (the
    core's rule script) leaves only command.log and counts no time.
    """
    rows = {}
    for bench in sorted(p for p in pathlib.Path(spec).iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        seconds = []
        for run in runs:
            logs = sorted(log for log in run.rglob("*.log") if log.name not in SCRIPT_LOGS)
            if not logs and not (run / "command.log").is_file():
                raise ValueError(f"{run}: no log")
            for log in logs:
                found = PATTERN.findall(log.read_text(errors="replace"))
                if not found:
                    raise ValueError(f"{log}: no analysis time (the deck must end with rusage time)")
                seconds.append(sum(float(value) for value in found))
        rows[bench.name] = (len(runs), sum(seconds))
    if not rows:
        raise ValueError(f"{spec}: no bench folders")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff run's spec folder, such as build/signoff/kusxo/spec")
    args = parser.parse_args(argv)
    try:
        rows = bench_times(args.spec)
    except (OSError, ValueError) as error:
        sys.exit(f"kusxo.cputime: {error}")
    print(f"{'bench':<12} {'runs':>5} {'ngspice s':>10}")
    for name, (runs, seconds) in rows.items():
        print(f"{name:<12} {runs:>5} {seconds:>10.1f}")
    total = sum(seconds for _, seconds in rows.values())
    print(f"{'total':<12} {sum(r for r, _ in rows.values()):>5} {total:>10.1f}")


if __name__ == "__main__":
    main()
