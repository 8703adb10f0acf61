"""Datasheet tables and plots from one signoff run."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from kelbal.bench.wakeup import TONE_HZ, TONE_START, WINDOW_PERIODS
from kelbal.coverage_map import plot_coverage
from kelbal.measure import read_table, tone_envelope

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}

# Rows of the electrical table, in datasheet order, with their parameter names
PARAMETERS = [
    ("iso_null", "Isolation at 2.0 GHz, code trimmed at the corner"),
    ("iso_null_mismatch", "Isolation at 2.0 GHz, 10 mismatch samples"),
    ("iso_band", "Worst isolation, 1.94 to 2.06 GHz"),
    ("iso_band_mismatch", "Worst isolation, 1.94 to 2.06 GHz, 10 mismatch samples"),
    ("duplex_typical", "Duplex isolation at tt, woken by the sequencer"),
    ("duplex", "Duplex isolation at every corner, woken by the sequencer"),
    ("tx_loss", "TX to ANT insertion loss"),
    ("noise_figure", "Noise figure, ANT to LNA output, at 2.0 GHz"),
    ("idd_active", "Supply current, active"),
    ("idd_powerdown", "Supply current, powered down"),
    ("wakeup", "Wake-up time, pd falling to 1% settling"),
    ("bias_startup", "Bias reference after the supply ramps"),
    ("bias_loop", "Bias loop return ratio"),
    ("lna_stability", "LNA ring 50 to 60 ns after a kick"),
    ("device_stress", "Largest device voltage with 0 dBm TX"),
    ("rbal_span_low", "R_BAL, lowest"),
    ("rbal_span_high", "R_BAL, highest"),
    ("rbal_step", "R_BAL, largest step from 60 to 100 ohm"),
    ("rbal_reach_low", "R_BAL at its top code, every corner"),
    ("rbal_reach_high", "R_BAL at code 0, every corner"),
    ("cant_span_low", "C_ANT at code 0"),
    ("cant_span_high", "C_ANT at code 31"),
    ("cbal_range_step", "Coarse C_BAL, largest step"),
    ("cbal_range_span", "Coarse C_BAL, span"),
    ("cbal_range_residue", "Coarse C_BAL, all bits open"),
    ("cant_range_step_low", "Coarse C_ANT, smallest step"),
    ("cant_range_step_high", "Coarse C_ANT, largest step"),
    ("cant_range_span", "Coarse C_ANT, span"),
    ("model_isolation", "Model against transistors, isolation at 2.0 GHz plus and minus 60 MHz"),
    ("coverage_vswr15", "Share of VSWR 1.5 antennas nulled to 40 dB"),
    ("coverage_vswr20", "Share of VSWR 2.0 antennas nulled to 40 dB"),
    ("sequencer_bench", "Sequencer bench failures"),
    ("sequencer_reset", "Sequencer outputs unknown after reset"),
    ("sequencer_setup", "Sequencer setup slack, slow and fast corners"),
    ("sequencer_hold", "Sequencer hold slack, slow and fast corners"),
    ("sequencer_route", "Sequencer routing violations"),
]


# What each bench simulates
ARRAYS = "extracted arrays, schematic LNA, bias and coil"
NETLISTS = {
    "trim": ARRAYS,
    "stress": ARRAYS,
    "stability": ARRAYS,
    "duplex": ARRAYS + ", routed sequencer",
    "wakeup": ARRAYS + ", routed sequencer",
    "supply": ARRAYS + ", routed sequencer",
    "model": "model beside " + ARRAYS,
    "coverage": "composed from " + ARRAYS,
    "rbal": "extracted R_BAL",
    "rbal_reach": "extracted R_BAL",
    "cant": "extracted C_ANT",
    "cbal_range": "extracted coarse C_BAL",
    "cant_range": "extracted coarse C_ANT",
    "startup": "schematic bias",
    "loops": "schematic bias",
    "seqbench": "RTL and synthesised gates",
    "seqflow": "routed sequencer",
}
NO_CORNERS = ("seqbench", "seqflow")


class DatasheetError(ValueError):
    """A run that cannot give the datasheet's figures."""


def read_rows(paths):
    """[[spec]] rows of the configuration and its included limits, by name."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path} ({error})") from error
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """Values of one run's spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from error
    values = {}
    for line in lines:
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: unreadable line {line}") from error
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst(row, entries):
    """The entry that is worst for the row's limit: the least against a minimum, else the greatest."""
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def number(value):
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"
    return f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts)


def electrical_table(rows, values, pending):
    """Markdown table of every datasheet row: limit, typical, worst and where it came from."""
    lines = ["| Parameter | Limit | Typical | Worst | Unit | Worst at | Simulated | Bench | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, parameter in PARAMETERS:
        if name not in rows:
            raise DatasheetError(f"no row {name} in the configuration")
        row = rows[name]
        entries = values.get(name)
        if not entries and name in pending:
            lines.append(f"| {parameter} | {limit_text(row)} | n/a | n/a | {row.get('unit', '')} | | | "
                         f"{row['figure'].split('.')[0]} | not measured, see below |")
            continue
        if not entries:
            raise DatasheetError(f"the run printed no value for row {name}")
        typical = [entry[1] for entry in entries if entry[0] == "tt"]
        if not typical and all(entry[0].startswith("tt sample") for entry in entries):
            typical = [float(np.median([entry[1] for entry in entries]))]
        typical_text = number(typical[0]) if typical else "n/a"
        where, value, unit, _ = worst(row, entries)
        bench = row["figure"].split(".")[0]
        if bench not in NETLISTS:
            raise DatasheetError(f"no netlist description for bench {bench}")
        if bench in NO_CORNERS:
            where = "one run"
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = "met" if met else ("open, see below" if name in pending else "missed")
        if row.get("stretch"):
            status = f"stretch goal, {'met' if met else 'not met yet'}"
        lines.append(f"| {parameter} | {limit_text(row)} | {typical_text} | {number(value)} | {unit or row.get('unit', '')} "
                     f"| {where} | {NETLISTS[bench]} | {bench} | {status} |")
    return lines


def printed(path):
    """Figures a bench printed as 'name = number' in its command or run log."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from error
    for match in re.finditer(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def corner_table(run, bench, log, columns, corners=CORNERS):
    """Markdown table of printed figures of a bench at each corner; a column may join several."""
    lines = ["| Corner | " + " | ".join(title for title, _, _ in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        figures = printed(run / bench / corner / log)
        cells = []
        for title, names, form in columns:
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{bench} at {corner} printed no {', '.join(missing)}")
            cells.append(form.format(*(figures[name] for name in names)))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def ran_at(run, bench):
    """The corners at which a bench ran, which must include tt."""
    corners = [corner for corner in CORNERS if (run / bench / corner).is_dir()]
    if "tt" not in corners:
        raise DatasheetError(f"the {bench} bench did not run at tt in {run}")
    return corners


def read_curves(path):
    try:
        data = np.genfromtxt(path, delimiter=",", names=True)
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error})") from error
    if data.size < 2 or not all(np.isfinite(data[name]).all() for name in data.dtype.names):
        raise DatasheetError(f"{path}: too few or non-finite points")
    return data


def plot_curves(run, folder):
    """Isolation and noise figure against frequency at each corner, from the trim bench."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {corner: read_curves(run / "trim" / corner / "curves.csv") for corner in CORNERS}
    for column, name, label, limits in (("isolation_db", "isolation.png", "Isolation (dB)", ((40, "2.0 GHz"), (30, "band"))),
                                        ("nf_db", "noise.png", "Noise figure (dB)", ((9, "2.0 GHz"),))):
        figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for corner, data in curves.items():
            axes.plot(data["frequency_hz"] / 1e9, data[column], color=COLOURS[corner], label=corner)
        for value, text in limits:
            axes.axhline(value, color="grey", linestyle="--", linewidth=0.8)
            axes.annotate(f"limit, {text}", (2.12, value), fontsize=7, color="grey", va="bottom")
        axes.axvspan(1.94, 2.06, color="0.92", zorder=0)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / name)
        plt.close(figure)


def plot_wakeup(run, folder, corner="tt"):
    """Enables and the antenna tone at the output after pd falls, from the wakeup bench."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(run / "wakeup" / corner / "wakeup.txt",
                       ["v(pd)", "v(bias_en)", "v(lna_en)", "v(ready)", "v(outp)", "v(outn)"])
    t = table["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for offset, name in enumerate(("v(pd)", "v(bias_en)", "v(lna_en)", "v(ready)")):
        upper.plot(t, table[name] + 2.2 * (3 - offset), linewidth=0.9)
        upper.annotate(name[2:-1], (t[0], 2.2 * (3 - offset) + 0.3), fontsize=7)
    upper.set_yticks([])
    upper.set_ylabel("Logic")
    output = table["v(outp)"] - table["v(outn)"]
    centres, envelope = tone_envelope(table["time"], output, TONE_HZ, TONE_START, table["time"][-1], WINDOW_PERIODS)
    lower.plot(centres * 1e9, envelope * 1e3, marker=".", color="tab:blue")
    lower.set_ylabel("Tone at output (mV)")
    lower.set_xlabel("Time (ns)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "wakeup.png")
    plt.close(figure)


def run_identity(signoff):
    """What identifies the run: its verdict and the commit of the tree it ran on."""
    try:
        report = json.loads((signoff / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {signoff / 'report.json'} ({error})") from error
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return report.get("verdict", "unknown"), commit.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "kelbal")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet_template.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--run-name", default=None, help="how the datasheet names the run, for example a CI run")
    args = parser.parse_args(argv)

    run = args.signoff / "spec"
    try:
        rows = read_rows([ROOT / "signoff" / "kelbal.limits.toml", ROOT / "signoff" / "kelbal.toml"])
        values = read_values(run / "values.csv")
        pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
                   if line.strip()}
        verdict, commit = run_identity(args.signoff)
        name = args.run_name or f"`signoff run signoff/kelbal.toml` on commit {commit}"
        tables = {
            "run": [f"Every figure below comes from {name} (verdict {verdict}), on the drawn arrays' capacitance "
                    "extraction with the LNA, bias and coil as schematics and the sequencer as its routed netlist, "
                    "unless its row says otherwise."],
            "electrical": electrical_table(rows, values, pending),
            "codes": corner_table(run, "trim", "command.log", [
                ("R_BAL / C_BAL coarse, fine / C_ANT coarse, fine", ("code_rb", "code_cbr", "code_cb", "code_car", "code_ca"),
                 "{:.0f} / {:.0f}, {:.0f} / {:.0f}, {:.0f}"),
                ("Search evaluations", ("evaluations",), "{:.0f}"),
                ("Isolation at 2.0 GHz (dB)", ("iso_null_db",), "{:.1f}")]),
            "model": corner_table(run, "model", "command.log", [
                ("Transistors at 1.94 / 2.06 GHz (dB)", ("transistor_iso_low_db", "transistor_iso_high_db"),
                 "{:.1f} / {:.1f}"),
                ("Model at 1.94 / 2.06 GHz (dB)", ("model_iso_low_db", "model_iso_high_db"), "{:.1f} / {:.1f}"),
                ("Error (dB)", ("iso_error_db",), "{:.2f}"),
                ("NF, transistors / model (dB)", ("transistor_nf_db", "model_nf_db"), "{:.2f} / {:.2f}")]),
            "pad": corner_table(run, "cant", "post.log", [
                ("C_ANT at code 0 / 31 (pF)", ("c_min_pf", "c_max_pf"), "{:.3f} / {:.3f}"),
                ("Pad wiring (pF)", ("pad_fixed_pf",), "{:.3f}"),
                ("ANT pad at C_ANT code 0 (pF)", ("pad_code0_pf",), "{:.3f}")], ran_at(run, "cant")),
            "banks": corner_table(run, "cbal_range", "post.log", [
                ("Coarse C_BAL open (pF)", ("c_off_pf",), "{:.3f}"),
                ("Coarse C_BAL steps (pF)", ("step_min_pf", "step_max_pf"), "{:.3f} to {:.3f}"),
                ("Coarse C_BAL span (pF)", ("span_pf",), "{:.3f}"),
                ("Coarse C_BAL Q at code 3", ("q_top",), "{:.1f}")]) + [""] + corner_table(run, "cant_range", "post.log", [
                ("Coarse C_ANT open (pF)", ("c_off_pf",), "{:.3f}"),
                ("Coarse C_ANT steps (pF)", ("step_min_pf", "step_max_pf"), "{:.3f} to {:.3f}"),
                ("Coarse C_ANT span (pF)", ("span_pf",), "{:.3f}"),
                ("Coarse C_ANT Q at code 7", ("q_top",), "{:.1f}")]),
            "pad_codes": corner_table(run, "cant_range", "post.log", [
                (f"Code {code}", (f"pad_code{code}_pf",), "{:.3f}") for code in range(8)]),
            "junctions": corner_table(run, "stress", "command.log", [
                ("Largest device voltage (V)", ("max_v",), "{:.3f}"),
                ("Largest forward junction voltage (V)", ("vforward_v",), "{:.3f}")]),
            "coverage": corner_table(run, "coverage", "command.log", [
                ("VSWR 1.5, share at 40 dB", ("vswr15_fraction",), "{:.3f}"),
                ("VSWR 1.5, worst (dB)", ("vswr15_worst_db",), "{:.1f}"),
                ("VSWR 2.0, share at 40 dB", ("vswr20_fraction",), "{:.3f}"),
                ("VSWR 2.0, worst (dB)", ("vswr20_worst_db",), "{:.1f}")]),
            "wakeup": corner_table(run, "wakeup", "post.log", [
                ("Bias reference (ns)", ("iref_ns",), "{:.0f}"), ("LNA tail (ns)", ("tail_ns",), "{:.0f}"),
                ("Output tone (ns)", ("output_ns",), "{:.0f}"), ("Wake-up (ns)", ("settle_ns",), "{:.0f}")]),
        }
        args.plots.mkdir(parents=True, exist_ok=True)
        plot_curves(run, args.plots)
        plot_wakeup(run, args.plots)
        plot_coverage({corner: run / "coverage" / corner for corner in CORNERS}, args.plots / "coverage.png")
        text = args.template.read_text()
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for key, lines in tables.items():
        marker = "{{" + key + "}}"
        if marker not in text:
            print(f"datasheet: no {marker} in {args.template}", file=sys.stderr)
            return 1
        text = text.replace(marker, "\n".join(lines))
    leftover = re.findall(r"\{\{\w+\}\}", text)
    if leftover:
        print(f"datasheet: unfilled {', '.join(leftover)}", file=sys.stderr)
        return 1
    header = (f"<!-- Generated by `make datasheet` (kelbal/datasheet.py) from {args.template.relative_to(ROOT)} "
              "and one signoff run. Edit the template, not this file. -->\n")
    args.out.write_text(header + text)
    print(f"datasheet: wrote {args.out} and the plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
