import argparse
import sys
from collections import defaultdict
from pathlib import Path

EXTRACTION = "extraction and LVS"


def span_seconds(folder):
    """From the first file written in a run folder to the last. Every run is one
    ngspice or tool process on one thread, so this is its CPU time as well, as long
    as the machine had a core for each job."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no file")
    return max(times) - min(times)


def runs(spec):
    """(bench, seconds) of every run folder under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, span_seconds(run)


def configuration(folder):
    """Seconds by bench, faults and extraction for one signoff output folder."""
    seconds = defaultdict(float)
    counts = defaultdict(int)
    spec = folder / "spec"
    if spec.is_dir():
        for bench, value in runs(spec):
            seconds[bench] += value
            counts[bench] += 1
    cells = folder / "cells"
    if cells.is_dir():
        for cell in sorted(path for path in cells.iterdir() if path.is_dir()):
            seconds[EXTRACTION] += span_seconds(cell)
            counts[EXTRACTION] += 1
    if (folder / "drc").is_dir():
        seconds["DRC"] += span_seconds(folder / "drc")
        counts["DRC"] += 1
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            if (fault / "run" / "spec").is_dir():
                for _, value in runs(fault / "run" / "spec"):
                    seconds["faults"] += value
                    counts["faults"] += 1
    return seconds, counts


def table(root):
    folders = sorted(path for path in root.iterdir() if (path / "report.json").is_file())
    if not folders:
        raise ValueError(f"{root} holds no signoff report")
    lines = ["| Configuration | Bench | Runs | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for folder in folders:
        seconds, counts = configuration(folder)
        subtotal = sum(seconds.values())
        total += subtotal
        for bench in sorted(seconds, key=lambda name: -seconds[name]):
            lines.append(f"| {folder.name} | {bench} | {counts[bench]} | {seconds[bench] / 60:.1f} |")
        lines.append(f"| {folder.name} | all | {sum(counts.values())} | {subtotal / 60:.1f} |")
    lines.append(f"| every configuration | all | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armgap.run_time",
                                     description="CPU minutes by configuration and bench of the signoff runs.")
    parser.add_argument("root", type=Path, nargs="?", default=Path("build/signoff"))
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.root))
    except (OSError, ValueError) as error:
        print(f"run time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
