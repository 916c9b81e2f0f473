"""Minutes of simulation of each bench in a sign-off run's folder, for the README.

    python3 doc/bench_times.py [build/signoff/gainmatch]

A run's time is from its command file to the last log that it wrote. Each ngspice run is
one thread and signoff starts at most one run a core, so this is the run's CPU time too.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    commands = sorted(folder.glob("*.cmd"), key=lambda path: path.stat().st_mtime)
    logs = [path for path in folder.iterdir() if path.suffix == ".log"]
    if not commands or not logs:
        raise SystemExit(f"bench_times: {folder} has no command or no log")
    return max(path.stat().st_mtime for path in logs) - commands[0].stat().st_mtime


def main(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: there is no {spec}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()]
        rows.append((bench.name, len(seconds), sum(seconds) / 60, max(seconds) / 60))
    print(f"{'bench':14} {'runs':>5} {'minutes':>8} {'slowest':>8}")
    for name, count, total, slowest in sorted(rows, key=lambda row: -row[2]):
        print(f"{name:14} {count:5d} {total:8.1f} {slowest:8.2f}")
    print(f"{'all':14} {sum(row[1] for row in rows):5d} {sum(row[2] for row in rows):8.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gainmatch")
