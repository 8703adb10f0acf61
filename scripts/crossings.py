"""Crossed corners: each block's shortest bench at the corners between the locked ones."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"

# Crossings that the supply and temperature ranges allow, beside the locked corners
CORNERS = [
    ("ff_low_hot", "ff", 1.62, 105, "low", "fast devices at the low supply, hot"),
    ("ff_high_cold", "ff", 1.98, -40, "low", "fast devices at the high supply, cold"),
    ("sf_cold", "sf", 1.62, -40, "typical", "slow NMOS, fast PMOS, low supply, cold"),
    ("sf_hot", "sf", 1.62, 105, "typical", "slow NMOS, fast PMOS, low supply, hot"),
    ("fs_cold", "fs", 1.62, -40, "typical", "fast NMOS, slow PMOS, low supply, cold"),
    ("fs_hot", "fs", 1.62, 105, "typical", "fast NMOS, slow PMOS, low supply, hot"),
    ("ff_hot_rc_high", "ff", 1.98, 105, "high", "fast devices with high resistors and capacitors"),
    ("ss_cold_rc_low", "ss", 1.62, -40, "low", "slow devices with low resistors and capacitors"),
    ("ss_hot_rc_low", "ss", 1.62, 105, "low", "slow devices with low resistors and capacitors, hot"),
]

# Shortest bench of each block, with the configuration that holds it
BENCHES = [
    ("rbal", "rbal", "kelbal"), ("cbal", "cbal", "cbal"), ("cant", "cant", "kelbal"),
    ("lna", "trim", "kelbal"), ("lna", "stability", "kelbal"), ("bias", "startup", "kelbal"),
    ("bias", "loops", "kelbal"), ("stress", "stress", "kelbal"), ("wake-up", "wakeup", "kelbal"),
]

def corner_config(config, corner):
    """A copy of a sign-off configuration with one crossed corner added."""
    name, process, vdd, temp, rescap, _ = corner
    source = ROOT / "signoff" / f"{config}.toml"
    lines = [source.read_text(), "", "[[corner]]", f'name = "{name}"', f'process = "{process}"',
             f"vdd = {vdd}", f"temp = {temp}"]
    if rescap != "typical":
        lines += [f'res = "{rescap}"', f'cap = "{rescap}"']
    path = FOLDER / f"{config}_x_{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def typical_rows():
    """Rows that the specification gives at the typical corner alone."""
    rows = set()
    for path in (ROOT / "signoff").glob("*.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("corners") == ["tt"]:
                rows.add(row["name"])
    return rows


def run(config, corner, bench):
    """Run one bench at one corner, or say why it gave no table."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip().splitlines()
    return output[-1] if output else "no output"


def collect(config, corner, bench, abouts):
    """Rows of the table that the last run of a bench at a crossing left, with their verdicts."""
    table = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "table.md"
    if not table.exists():
        return [("(bench)", "not run", f"no table in {table.relative_to(ROOT)}")]
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{table}: unreadable row {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        verdict = status.split(" on the ")[0].removesuffix(" (stretch)")
        figure = f"{worst} {unit} ({limit}) at {where}" if worst else f"({limit})"
        rows.append((abouts.get(about, about), verdict, figure))
    return rows


def row_abouts():
    """Row names by the words that signoff's tables show for them."""
    abouts = {}
    for path in (ROOT / "signoff").glob("*.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            abouts.setdefault(row.get("about", row["name"]), row["name"])
    return abouts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--collect", action="store_true", help="only gather the tables of the last runs")
    options = parser.parse_args()

    FOLDER.mkdir(parents=True, exist_ok=True)
    corners = [corner for corner in CORNERS if not options.corner or corner[0] in options.corner]
    benches = [bench for bench in BENCHES if not options.bench or bench[1] in options.bench]
    configs = {(config, corner[0]): corner_config(config, corner)
               for corner in corners for config in {bench[2] for bench in benches}}
    typical = typical_rows()
    abouts = row_abouts()

    # Run each bench at each crossing
    jobs = [(corner[0], block, bench, config) for corner in corners for block, bench, config in benches]
    print(f"crossings: {len(jobs)} {'tables' if options.collect else 'runs'} on {options.workers} workers",
          flush=True)

    def job(item):
        corner, block, bench, config = item
        if not options.collect:
            run(configs[(config, corner)], corner, bench)
        rows = collect(configs[(config, corner)], corner, bench, abouts)
        rows = [(row, "not binding" if verdict == "missed" and row in typical else verdict, figure)
                for row, verdict, figure in rows]
        print(f"  {corner} {bench}: " + ", ".join(f"{row} {verdict}" for row, verdict, _ in rows), flush=True)
        return corner, block, bench, rows

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(job, jobs))

    # Write the table as reStructuredText
    lines = [".. Written by scripts/crossings.py from `signoff sim` runs. A row that the",
             "   specification gives at the typical corner alone is marked not binding where it misses.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Block", "     - Bench", "     - Row", "     - Verdict", "     - Figure"]
    misses = 0
    for corner, block, bench, rows in results:
        for row, verdict, figure in rows:
            misses += verdict not in ("met", "not binding")
            lines += [f"   * - {corner}", f"     - {block}", f"     - {bench}", f"     - {row}", f"     - {verdict}",
                      f"     - {figure}"]
    table = FOLDER / "crossings.rst"
    table.write_text("\n".join(lines) + "\n")
    print(f"crossings: {misses} binding rows not met; table in {table.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
