import argparse
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def run_folders(root):
    """(configuration, bench, run folder) of every bench run that signoff left under root, planted faults included."""
    root = Path(root)
    configurations = sorted(path for path in root.iterdir() if (path / "spec").is_dir()) if root.is_dir() else []
    if not configurations:
        raise CostError(f"{root} holds no configuration's run folders")
    found = []
    for configuration in configurations:
        specs = [configuration / "spec"] + sorted(configuration.glob("faults/*/run/spec"))
        for spec in specs:
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                    found.append((configuration.name, bench.name, run))
    if not found:
        raise CostError(f"{root} holds no bench runs")
    return found


def run_seconds(folder):
    """Time that one run took, from the first file that signoff wrote in its folder to the last that it or the
    run wrote. Each run is one single-threaded process, so this is its CPU time while no core is shared."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds {len(times)} files, too few to time the run")
    return max(times) - min(times)


def tally(root):
    """{bench: [runs, seconds]} over every configuration and fault."""
    totals = defaultdict(lambda: [0, 0.0])
    for _, bench, folder in run_folders(root):
        totals[bench][0] += 1
        totals[bench][1] += run_seconds(folder)
    return dict(totals)


def table(totals):
    lines = ["| Bench | Runs | Core-minutes |", "|---|---|---|"]
    for bench in sorted(totals, key=lambda name: -totals[name][1]):
        runs, seconds = totals[bench]
        lines.append(f"| `{bench}` | {runs} | {seconds / 60:.1f} |")
    runs, seconds = sum(value[0] for value in totals.values()), sum(value[1] for value in totals.values())
    lines.append(f"| all benches | {runs} | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs and core-minutes of each bench in the run folders of signoff.")
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    try:
        print(table(tally(arguments.root)))
    except (CostError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
