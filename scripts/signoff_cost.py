"""Run times of a signoff run, from its run folders' file times."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Time from the first file written in a run folder to the last, in seconds."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files, so its run time cannot be told")
    return max(times) - min(times)


def runs(spec_folder):
    """{(bench, run): seconds} for every run folder under build/signoff/NAME/spec."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
    if not benches:
        raise ValueError(f"no bench folders under {spec_folder}")
    found = {}
    for bench in benches:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[(bench.name, run.name)] = run_seconds(run)
    if not found:
        raise ValueError(f"no run folders under {spec_folder}")
    return found


def report(found, longest=8):
    lines = []
    total = sum(found.values())
    by_bench = {}
    for (bench, _), seconds in found.items():
        by_bench[bench] = by_bench.get(bench, 0.0) + seconds
    lines.append(f"runs: {len(found)}, sum of run times {total / 60:.1f} min")
    for bench, seconds in sorted(by_bench.items(), key=lambda item: -item[1]):
        count = sum(1 for key in found if key[0] == bench)
        lines.append(f"  {bench:12s} {seconds / 60:7.1f} min over {count} runs")
    lines.append("longest runs:")
    for (bench, run), seconds in sorted(found.items(), key=lambda item: -item[1])[:longest]:
        lines.append(f"  {bench}/{run}: {seconds / 60:.1f} min")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="?", default="build/signoff/kelbal/spec")
    args = parser.parse_args(argv)
    try:
        print(report(runs(args.spec_folder)))
    except (OSError, ValueError) as error:
        print(f"signoff_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
