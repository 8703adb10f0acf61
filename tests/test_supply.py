"""Tests of the supply bench's current figures on synthetic records."""

import re

import numpy as np
import pytest

from kelbal.bench import supply

PERIOD = supply.PERIOD
VDD = 1.8


def write_record(path, stop, pd_edges, ready_at, bias_on, current):
    """A wrdata table with pd switching at pd_edges and the supply current given by current(t)."""
    t = np.arange(0, stop, 0.25e-9)
    pd = np.full_like(t, VDD)
    for index, edge in enumerate(pd_edges):
        pd[t >= edge] = 0 if index % 2 == 0 else VDD
    ready = np.where(t >= ready_at, VDD, 0.0)
    bias = np.where(bias_on(t), VDD, 0.0)
    rows = ["time v(pd) v(bias_en) v(ready) i(vsupply)"]
    rows += [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e} {e:.6e}" for a, b, c, d, e in zip(t, pd, bias, ready, -current(t))]
    path.write_text("\n".join(rows) + "\n")


def test_active_current_is_the_mean_of_the_last_periods(tmp_path):
    print("active: 8 mA with a 1 mA clock ripple")
    path = tmp_path / "supply_active.txt"
    write_record(path, 2.2e-6, [150e-9], 1.05e-6, lambda t: t > 0.3e-6,
                 lambda t: 8e-3 + 1e-3 * np.sin(2 * np.pi * t / PERIOD))
    values = supply.active_figures(path)
    assert values["idd_active_ma"] == pytest.approx(8.0, abs=2e-3)
    assert values["ring_active_ua"] < 0.1


def test_powerdown_current_and_its_ring(tmp_path):
    print("power-down: 1 uA after 5 mA, with a slow 0.3 uA ring")
    path = tmp_path / "supply_pd.txt"
    write_record(path, 3.3e-6, [150e-9, 1.25e-6], 1.05e-6, lambda t: (t > 0.3e-6) & (t < 1.26e-6),
                 lambda t: np.where(t < 1.25e-6, 5e-3, 1e-6 + 0.3e-6 * np.sin(2 * np.pi * t / 0.8e-6)))
    values = supply.powerdown_figures(path)
    print(values)
    assert values["idd_pd_ua"] == pytest.approx(1.0, abs=0.15)
    assert 0.2 < values["ring_ua"] < 0.35


def test_ready_inside_the_active_window_fails(tmp_path):
    path = tmp_path / "supply_active.txt"
    write_record(path, 2.2e-6, [150e-9], 1.5e-6, lambda t: t > 0.3e-6, lambda t: 8e-3 + 0 * t)
    with pytest.raises(ValueError, match="inside the active window"):
        supply.active_figures(path)


def test_short_powerdown_fails(tmp_path):
    path = tmp_path / "supply_pd.txt"
    write_record(path, 3.0e-6, [150e-9, 1.25e-6], 1.05e-6, lambda t: (t > 0.3e-6) & (t < 1.26e-6),
                 lambda t: 1e-6 + 0 * t)
    with pytest.raises(ValueError, match="not 2 us"):
        supply.powerdown_figures(path)


def test_bias_on_in_powerdown_window_fails(tmp_path):
    path = tmp_path / "supply_pd.txt"
    write_record(path, 3.3e-6, [150e-9, 1.25e-6], 1.05e-6, lambda t: t > 0.3e-6, lambda t: 1e-6 + 0 * t)
    with pytest.raises(ValueError, match="bias_en is still high"):
        supply.powerdown_figures(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        supply.figures(tmp_path)


def test_only_the_supply_figures_powered_down_runs_are_read(tmp_path):
    print("figures: the active run alone")
    write_record(tmp_path / "supply_active.txt", 2.2e-6, [150e-9], 1.05e-6, lambda t: t > 0.3e-6,
                 lambda t: 8e-3 + 0 * t)
    values = supply.figures(tmp_path, ("active",))
    assert set(values) == {"idd_active_ma", "ring_active_ua"}


def test_rows_choose_the_runs_at_each_corner():
    print("limits: active at tt, powered down at ff_hot")
    corners = supply.judged_corners()
    print(corners)
    assert supply.modes_at("tt", corners) == ("active",)
    assert supply.modes_at("ff_hot", corners) == ("pd",)
    assert supply.modes_at("ss_cold", corners) == ("active", "pd")


def test_row_without_corners_runs_everywhere(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "supply.idd_active_ma"\n'
                    '[[spec]]\nname = "b"\nfigure = "supply.idd_pd_ua"\ncorners = ["ff_hot"]\n')
    corners = supply.judged_corners(path)
    assert supply.modes_at("tt", corners) == ("active",)
    assert supply.modes_at("ff_hot", corners) == ("active", "pd")


def test_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "supply.idd_active_ma"\n')
    with pytest.raises(ValueError, match="no row"):
        supply.judged_corners(path)


def test_runs_hold_their_windows():
    print("timeline: window after ready, 2 us of power-down")
    assert supply.stop_time("active") - supply.PERIODS * PERIOD == pytest.approx(supply.ACTIVE_START)
    assert supply.stop_time("pd") - supply.SLEEP > supply.POWER_DOWN_S
    assert supply.ACTIVE_START - supply.WAKE > 0.9e-6
    assert supply.SLEEP - supply.WAKE > 0.9e-6
    deck = "\n".join(supply.body(VDD, "active"))
    corners = re.findall(r"(\S+) [01]m", deck)
    assert float(corners[0]) < supply.ACTIVE_START
    assert float(corners[-1]) >= supply.stop_time("active") - 1e-12
    assert "Vgrid" not in "\n".join(supply.body(VDD, "pd"))
