"""Balance core figures on synthetic port tables"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kelbal.bench.core import core_figures, figures

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 2.0e9


def admittances(bal_pf=0.204, bal_ohm=588.0, ant_pf=0.468, ant_ohm=5666.0):
    """Conductance and susceptance at BAL and ANT for the given parallel R and C."""
    return [1 / bal_ohm, 1 / ant_ohm], [OMEGA * bal_pf * 1e-12, OMEGA * ant_pf * 1e-12]


def write_table(path, conductance, susceptance, ports=(0, 1)):
    rows = ["port conductance susceptance"]
    rows += [f"{port:.10e} {g:.10e} {b:.10e}" for port, g, b in zip(ports, conductance, susceptance)]
    path.write_text("\n".join(rows) + "\n")


def test_known_answer():
    print("core: 0.204 pF and 588 ohm at BAL, 0.468 pF and 5666 ohm at ANT")
    values = core_figures(*admittances())
    print(values)
    assert values["c_bal_pf"] == pytest.approx(0.204, rel=1e-12)
    assert values["r_bal_ohm"] == pytest.approx(588.0, rel=1e-12)
    assert values["c_ant_pf"] == pytest.approx(0.468, rel=1e-12)
    assert values["r_ant_ohm"] == pytest.approx(5666.0, rel=1e-12)


def test_reads_the_deck_table(tmp_path):
    print("core: the table that the deck writes, BAL in row 0 and ANT in row 1")
    write_table(tmp_path / "balance_core.txt", *admittances(bal_pf=0.371, ant_pf=0.732))
    values = figures(tmp_path)
    assert values["c_bal_pf"] == pytest.approx(0.371, rel=1e-9)
    assert values["c_ant_pf"] == pytest.approx(0.732, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"bal_pf": 0.01}, "bal reads"),
    ({"ant_pf": 3.0}, "ant reads"),
    ({"bal_pf": -0.2}, "bal reads"),
    ({"bal_ohm": -50.0}, "not positive"),
])
def test_values_no_core_gives_fail(change, message):
    print(f"core: {change} fails with '{message}'")
    with pytest.raises(ValueError, match=message):
        core_figures(*admittances(**change))


def test_non_finite_fails():
    print("core: a nan admittance fails")
    conductance, susceptance = admittances()
    susceptance[1] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        core_figures(conductance, susceptance)


def test_ports_out_of_order_fail(tmp_path):
    print("core: a table whose scale is not 0 then 1 fails")
    write_table(tmp_path / "balance_core.txt", *admittances(), ports=(1, 2))
    with pytest.raises(ValueError, match="BAL and then ANT"):
        figures(tmp_path)


def test_one_row_fails(tmp_path):
    print("core: a table with BAL alone fails")
    conductance, susceptance = admittances()
    write_table(tmp_path / "balance_core.txt", conductance[:1], susceptance[:1], ports=(0,))
    with pytest.raises(ValueError):
        figures(tmp_path)


def run_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "kelbal.bench.core"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=environment)


def test_post_prints_the_figures(tmp_path):
    print("core: the post script prints every figure as 'name = value'")
    write_table(tmp_path / "balance_core.txt", *admittances())
    result = run_post(tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"c_bal_pf", "r_bal_ohm", "c_ant_pf", "r_ant_ohm"}
    assert float(printed["c_bal_pf"]) == pytest.approx(0.204, rel=1e-5)


def test_post_fails_without_the_table(tmp_path):
    print("core: the post script fails and prints no figure when the deck wrote nothing")
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert " = " not in result.stdout
