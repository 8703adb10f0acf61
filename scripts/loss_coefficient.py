"""Loss coefficient at BAL."""

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kelbal.bench import frontend  # noqa: E402
from kelbal.bench.coverage import array_tables  # noqa: E402
from kelbal.bench.trim import START, insertion_loss_db, isolation_db, trim  # noqa: E402
from kelbal.ngspice import SimulationError  # noqa: E402
from kelbal.trim import FIELDS, SIZES, SearchError  # noqa: E402

FOLDER = ROOT / "build" / "loss"
PAGE = ROOT / "doc" / "loss_coefficient.rst"
SOURCE_CONFIG = ROOT / "signoff" / "kelbal.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# Added MIM squares, sized for 25 and 50 fF from the kit's typical area and perimeter terms
MIM_SIDE_UM = {0: None, 25: 3.35, 50: 4.81, 85: 6.33}

# The 85 fF square checks the budget rather than entering the fit. It was sized after the
# fit so that it adds about the budget (100 fF) at ss_cold, where the capacitors read high
CHECK_MIM = 85

# Steps along the line of nulls: C_BAL 5 LSB (40 fF) against C_ANT 3 LSB (60 fF, k = 1.5 times as much),
# C_ANT then moved by 1 LSB where that nulls deeper
LINE_STEP = (5, 3)
LINE_POINTS = 2

# R_BAL probe for the retouch, then a polish of 1 LSB
RETOUCH_PROBE = 4

LOSS_LIMIT_DB = 3.85
FREQUENCY = 2.0e9
OMEGA = 2 * math.pi * FREQUENCY


# Command bench, run by signoff at one corner
def pads_with_mim(folder, side):
    """A copy of the pads level with a kit MIM from BAL (top plate) to vss (bottom plate)."""
    text = (ROOT / "spice" / "kelbal_pads.spice").read_text()
    line = f"XCloss bal vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1 mult=1"
    if text.count(".ends kelbal_pads") != 1:
        raise RuntimeError("spice/kelbal_pads.spice has no single .ends kelbal_pads")
    path = Path(folder) / "kelbal_pads_loss.spice"
    path.write_text(text.replace(".ends kelbal_pads", f"* Added capacitance at BAL\n{line}\n.ends kelbal_pads"))
    return path


def measure_point(front_end, code):
    front_end.set_code(code)
    ant_gain, _ = front_end.ac("vant", [frontend.FREQUENCY])
    tx_gain, antenna = front_end.ac("vtx", [frontend.FREQUENCY])
    return {"code": [getattr(code, name) for name in FIELDS], "iso_db": float(isolation_db(ant_gain, tx_gain)[0]),
            "il_db": insertion_loss_db(antenna[0])}


def retouch(front_end, code, ant_gain, log):
    """Deepest null near a code: C_ANT within 1 LSB, each with R_BAL from a secant step and a polish of 1 LSB."""
    errors = {}

    def error(rb, ca):
        candidate = replace(code, rb=rb, ca=ca)
        if candidate not in errors:
            errors[candidate] = front_end.bridge_error(candidate, ant_gain)
            log(f"  {candidate}: isolation {-20 * math.log10(abs(errors[candidate]) + 1e-30):.2f} dB")
        return errors[candidate]

    for ca in (code.ca - 1, code.ca, code.ca + 1):
        if not 0 <= ca < SIZES["ca"]:
            continue
        probe = code.rb - RETOUCH_PROBE if code.rb >= RETOUCH_PROBE else code.rb + RETOUCH_PROBE
        slope = (error(code.rb, ca) - error(probe, ca)) / (code.rb - probe)
        rb = code.rb - (error(code.rb, ca) * slope.conjugate()).real / abs(slope) ** 2
        rb = int(round(min(max(rb, 0), SIZES["rb"] - 1)))
        improved = True
        while improved:
            improved = False
            for step in (-1, 1):
                if 0 <= rb + step < SIZES["rb"] and abs(error(rb + step, ca)) < abs(error(rb, ca)):
                    rb, improved = rb + step, True
    return min(errors, key=lambda candidate: abs(errors[candidate]))


def mim_capacitance(spice, header, side):
    """Capacitance of the added MIM alone at 2.0 GHz, bottom plate grounded."""
    spice.load("\n".join(["kelbal added MIM alone", f".include {header}", "Vport port 0 dc 0 ac 1",
                          f"XCloss port 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m=1 mult=1"]))
    spice.command("destroy all")
    spice.command(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    admittance = complex(-spice.vector("vport#branch")[0])
    return admittance.imag / OMEGA


def array_capacitance(tables):
    """Capacitance at 2.0 GHz of C_BAL and C_ANT at every code and of each R_BAL bit, vdd held."""
    def farads(matrix):
        return float(matrix[0, 0].imag / OMEGA)

    return {"cbal": [farads(tables["cbal"].admittance(value)) for value in range(32)],
            "cant": [farads(tables["cant"].admittance(value)) for value in range(32)],
            "rbal_open": farads(tables["rbal"].admittance(0)),
            "rbal_bits": [farads(table) - farads(tables["rbal"].admittance(0)) for table in tables["rbal"].bit_tables()]}


def bench(mim, line):
    log = frontend.log
    settings = frontend.environment()
    header, netlist, folder = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    side = MIM_SIDE_UM[mim]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "mim_nominal_ff": mim, "source": source_commit()}
    try:
        # Add the MIM at BAL through a scratch pads level
        levels = frontend.UPPER_LEVELS
        if side:
            scratch = pads_with_mim(folder, side)
            levels = [str(scratch) if path == "spice/kelbal_pads.spice" else path for path in levels]

        # Trim as the trim bench does
        front_end = frontend.FrontEnd(header, netlist, folder, vdd, START, levels)
        result = trim(front_end)
        log(f"code {result.code} after {result.evaluations} evaluations")
        record["trim"] = {**measure_point(front_end, result.code), "evaluations": result.evaluations,
                          "out_of_range": list(result.out_of_range)}

        # Step along the line of nulls from the trimmed code
        if line:
            ant_gain = complex(front_end.ac("vant", [frontend.FREQUENCY])[0][0])
            record["line"] = []
            for point in range(1, LINE_POINTS + 1):
                code = replace(result.code, cb=result.code.cb + point * LINE_STEP[0], ca=result.code.ca + point * LINE_STEP[1])
                log(f"line point {point} from {result.code}")
                code = retouch(front_end, code, ant_gain, log)
                record["line"].append(measure_point(front_end, code))

        # Bias levels of the arrays at the trimmed code, as the front end holds them
        front_end.set_code(result.code)
        front_end.spice.command("destroy all")
        front_end.spice.command("op")
        levels = {port: front_end.spice.vector(node).real[0] - front_end.spice.vector("vss").real[0]
                  for port, node in (("ant", "ant"), ("bal", "xdut.bal"), ("vdd", "vdd"))}
        front_end.spice.command("remcirc")

        # Array tables and the added MIM, each alone at 2.0 GHz
        if line:
            record["arrays"] = array_capacitance(array_tables(front_end.spice, header, netlist, levels))
            front_end.spice.command("remcirc")
        if side:
            record["mim_ff"] = mim_capacitance(front_end.spice, header, side) * 1e15
        else:
            record["mim_ff"] = 0.0
    except (SimulationError, SearchError, RuntimeError, OSError) as exc:
        log(f"loss bench failed: {exc}")
        return 1

    (folder / "loss.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"il_db = {record['trim']['il_db']:.3f}")
    print(f"iso_null_db = {record['trim']['iso_db']:.3f}")
    print(f"mim_ff = {record['mim_ff']:.3f}")
    for point, entry in enumerate(record.get("line", []), 1):
        print(f"line{point}_il_db = {entry['il_db']:.3f}")
        print(f"line{point}_iso_db = {entry['iso_db']:.3f}")
    return 0


# Runs at each corner
def scratch_config():
    """A copy of the sign-off configuration with one loss bench for each added MIM."""
    lines = [SOURCE_CONFIG.read_text(), "", "# Loss coefficient benches, scratch"]
    for mim in MIM_SIDE_UM:
        line = " --line" if mim == 0 else ""
        lines += ["[[bench]]", f'name = "loss_mim{mim}"',
                  f'command = "python3 scripts/loss_coefficient.py bench --mim {mim}{line}"',
                  'cell = ["rbal", "cbal", "cant", "lna", "bias"]', "minutes = 20", ""]
    path = FOLDER / "kelbal_loss.toml"
    path.write_text("\n".join(lines))
    return path


def run_folder(corner, mim):
    return FOLDER / "runs" / f"{corner}_mim{mim}"


def run(config, corner, mim):
    """One loss bench at one corner, without mismatch samples."""
    out = run_folder(corner, mim)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), f"loss_mim{mim}", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (FOLDER / "runs").mkdir(parents=True, exist_ok=True)
    (FOLDER / "runs" / f"{corner}_mim{mim}.log").write_text(done.stdout + done.stderr)
    return done.returncode


def load(corner, mim):
    found = sorted(run_folder(corner, mim).rglob("loss.json"))
    if not found:
        raise FileNotFoundError(f"no loss.json under {run_folder(corner, mim).relative_to(ROOT)}")
    return json.loads(found[-1].read_text())


# Points and coefficients
def points(corner):
    """Every point at a corner, with the capacitance added at BAL and ANT against the trimmed code."""
    base = load(corner, 0)
    arrays = base["arrays"]
    start = base["trim"]

    def added(entry, mim_ff):
        rb, cb, ca = entry["code"]
        bal = mim_ff + (arrays["cbal"][cb] - arrays["cbal"][start["code"][1]]) * 1e15
        ant = (arrays["cant"][ca] - arrays["cant"][start["code"][2]]) * 1e15
        rbal = sum(arrays["rbal_bits"][bit] * (((rb >> bit) & 1) - ((start["code"][0] >> bit) & 1))
                   for bit in range(9)) * 1e15
        return {"bal_ff": bal, "ant_ff": ant, "rbal_ff": rbal}

    rows = [{"method": "trimmed", "mim": 0, **start, **added(start, 0.0)}]
    for mim in MIM_SIDE_UM:
        if mim:
            record = load(corner, mim)
            rows.append({"method": "budget check" if mim == CHECK_MIM else "fixed MIM", "mim": mim,
                         "mim_ff": record["mim_ff"],
                         **record["trim"], **added(record["trim"], record["mim_ff"])})
    for entry in base["line"]:
        rows.append({"method": "fine bits", "mim": 0, **entry, **added(entry, 0.0)})
    return rows


def slope_db_per_100ff(rows):
    capacitance = np.array([row["bal_ff"] for row in rows])
    loss = np.array([row["il_db"] for row in rows])
    return float(np.polyfit(capacitance, loss, 1)[0] * 100)


def coefficients(rows):
    base = rows[0]
    return {method: slope_db_per_100ff([base] + [row for row in rows if row["method"] == method])
            for method in ("fixed MIM", "fine bits")}


def budget(results):
    """New fixed capacitance at BAL, whole fF down, that takes tx_loss to the limit at the larger coefficient."""
    allowed = {}
    for corner, (rows, slopes) in results.items():
        slope = max(slopes.values())
        allowed[corner] = math.floor((LOSS_LIMIT_DB - rows[0]["il_db"]) / slope * 100)
    return allowed


# Page
def method_name(row):
    if row["method"] in ("fixed MIM", "budget check"):
        return f"{row['method']}, {row['mim']} fF"
    return row["method"]


def page(results, allowed, source):
    worst = min(allowed, key=allowed.get)
    lines = [".. Generated by scripts/loss_coefficient.py (make loss) from the runs that it lists.",
             "   Edit the script, not this page.", "",
             "Loss coefficient at BAL", "=======================", "",
             "Capacitance added at BAL must be matched by k = 1.5 times as much at ANT to keep the bridge",
             "balanced, and the pair costs TX insertion loss (tx_loss, the TX power available over the",
             "power into the 50 ohm antenna at 2.0 GHz). The coefficient is the tx_loss that each 0.1 pF",
             "at BAL costs together with the capacitance at ANT that the balance needs. It sets the budget",
             "of new fixed capacitance at BAL, which must keep tx_loss at or under",
             f"{LOSS_LIMIT_DB} dB at every corner.", "",
             "Every figure on this page comes from transistor runs of the trim bench's front end, with the",
             "three arrays from their capacitance extraction and the LNA, bias and hybrid coil as",
             "schematics. Each point is one ``signoff sim`` run of a scratch copy of the sign-off",
             "configuration (build/loss/kelbal_loss.toml) at the corner, without mismatch samples, on one",
             f"thread. The runs were made from commit {source}. You repeat them with ``make loss``, which",
             f"makes {len(CORNERS) * len(MIM_SIDE_UM)} runs, at most 4 at once.", "",
             "Methods", "-------", "",
             "Fixed MIM",
             "   A kit MIM (sky130_fd_pr__cap_mim_m3_1, top plate on BAL, bottom plate on the chip's vss),",
             "   sized for 25 and 50 fF, is added at BAL, and the trim bench's search finds the code again.",
             "   The MIM column gives the capacitance that the MIM adds at 2.0 GHz at the corner, read",
             "   from the MIM alone. The kit's model has no bottom-plate capacitance, and with the bottom",
             "   plate on vss none would show.",
             "Fine bits",
             f"   From the trimmed code, C_BAL is raised by {LINE_STEP[0]} LSB and C_ANT by {LINE_STEP[1]} LSB, "
             "twice, which keeps",
             "   C_ANT - k C_BAL nearly fixed. At each point R_BAL is searched again, with C_ANT moved by",
             "   1 LSB where that nulls deeper.",
             "Budget check",
             f"   A MIM sized for {CHECK_MIM} fF at tt, which adds about the budget at ss_cold, is added and the",
             "   code found again as for the fixed MIM. This point does not enter the coefficient.", "",
             "The BAL column is the capacitance added at BAL against the trimmed code: the MIM and the",
             "change in C_BAL. The ANT column is the change in C_ANT. Both come from the C_BAL and C_ANT",
             "tables at 2.0 GHz, each array alone at the front end's bias levels, as the coverage bench",
             "tabulates them. The change in R_BAL's own capacitance between the codes is given apart and",
             "is not counted. Note that the search's code may hold more C_BAL than the least that would",
             "null (tt, fixed MIM), and it may lower C_BAL to take up part of the MIM (ss_cold and",
             "ff_hot, whose trimmed codes have C_BAL 2), so the coefficient is taken against the BAL",
             "column, not against the MIM alone.", "",
             "Points", "------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Method", "     - MIM (fF)", "     - BAL (fF)", "     - ANT (fF)",
             "     - R_BAL (fF)", "     - Code rb/cb/ca", "     - Isolation (dB)", "     - tx_loss (dB)"]
    for corner, (rows, _) in results.items():
        for row in rows:
            mim = f"{row.get('mim_ff', 0.0):.1f}"
            lines += [f"   * - {corner}", f"     - {method_name(row)}", f"     - {mim}",
                      f"     - {row['bal_ff']:+.1f}", f"     - {row['ant_ff']:+.1f}", f"     - {row['rbal_ff']:+.1f}",
                      f"     - {'/'.join(str(value) for value in row['code'])}", f"     - {row['iso_db']:.1f}",
                      f"     - {row['il_db']:.3f}"]

    lines += ["", "Coefficient and budget", "----------------------", "",
              "The coefficient is the least-squares slope of tx_loss against the BAL column over the",
              "trimmed point and the two points of each method. The budget is the new fixed capacitance",
              f"at BAL (with k times as much at ANT) that takes the trimmed tx_loss to {LOSS_LIMIT_DB} dB at the",
              "larger of the two coefficients, and the last column gives tx_loss at the budget check.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Trimmed tx_loss (dB)", "     - Fixed MIM (dB per 0.1 pF)",
              "     - Fine bits (dB per 0.1 pF)", "     - Budget at BAL (fF)", "     - Budget check (fF, dB)"]
    for corner, (rows, slopes) in results.items():
        check = [row for row in rows if row["method"] == "budget check"]
        checked = f"{check[0]['bal_ff']:.1f}, {check[0]['il_db']:.3f}" if check else "not run"
        lines += [f"   * - {corner}", f"     - {rows[0]['il_db']:.3f}", f"     - {slopes['fixed MIM']:.3f}",
                  f"     - {slopes['fine bits']:.3f}", f"     - {allowed[corner]}", f"     - {checked}"]
    checks = [row["il_db"] for rows, _ in results.values() for row in rows if row["method"] == "budget check"]
    held = max(checks, default=0) <= LOSS_LIMIT_DB
    verdict = "holds tx_loss at or under {} dB at every corner run" if held else "takes tx_loss over {} dB"
    lines += ["", f"The worst corner is {worst}, with a budget of {allowed[worst]} fF at BAL. The budget check",
              verdict.format(LOSS_LIMIT_DB) + "."]
    not_run = [corner for corner in CORNERS if corner not in results]
    if not_run:
        lines += ["", f"Not run: {', '.join(not_run)}."]
    PAGE.write_text("\n".join(lines) + "\n")


def source_commit():
    """The commit of the runs, marked where the product's files differed from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "kelbal", "benches", "signoff", "va"],
                             cwd=ROOT, capture_output=True, text=True)
    return commit.stdout.strip() + (" with local changes to the product" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="tx_loss against capacitance added at BAL, on the transistors")
    commands = parser.add_subparsers(dest="command")
    bench_parser = commands.add_parser("bench", help="the command bench that signoff runs")
    bench_parser.add_argument("--mim", type=int, choices=sorted(MIM_SIDE_UM), default=0)
    bench_parser.add_argument("--line", action="store_true", help="also step along the line of nulls")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--mim", type=int, action="append", choices=sorted(MIM_SIDE_UM), help="only these runs")
    parser.add_argument("--collect", action="store_true", help="only gather the last runs")
    options = parser.parse_args()
    if options.command == "bench":
        return bench(options.mim, options.line)

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = scratch_config()
    corners = [corner for corner in CORNERS if not options.corner or corner in options.corner]

    # Run every point, at most four at once
    jobs = [(corner, mim) for corner in corners for mim in MIM_SIDE_UM if not options.mim or mim in options.mim]
    if not options.collect:
        print(f"loss: {len(jobs)} runs on {options.workers} workers", flush=True)

        def job(item):
            status = run(config, *item)
            print(f"  {item[0]} mim {item[1]} fF: {'done' if status == 0 else f'failed ({status})'}", flush=True)
            return status

        with ThreadPoolExecutor(max_workers=options.workers) as pool:
            statuses = list(pool.map(job, jobs))
        failed = any(statuses)
        if failed:
            print("loss: some runs failed; their logs are in build/loss/runs")
    else:
        failed = False

    # Coefficients and budget
    results = {}
    for corner in corners:
        try:
            rows = points(corner)
        except (FileNotFoundError, KeyError) as exc:
            print(f"loss: {corner} left out ({exc})")
            continue
        results[corner] = (rows, coefficients(rows))
        slopes = results[corner][1]
        print(f"loss: {corner} trimmed {rows[0]['il_db']:.3f} dB, {slopes['fixed MIM']:.3f} dB per 0.1 pF "
              f"with fixed MIM, {slopes['fine bits']:.3f} with fine bits", flush=True)
    if not results:
        return 1
    allowed = budget(results)
    sources = sorted({load(corner, mim)["source"] for corner in results for mim in MIM_SIDE_UM})
    page(results, allowed, " and ".join(sources))
    print(f"loss: page written to {PAGE.relative_to(ROOT)}")

    # A page with a corner left out is written, and the run still fails
    if failed or len(results) < len(corners):
        print("loss: not every run gave its points")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
