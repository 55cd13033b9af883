import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# LINEARITY
def test_linearity_of_a_cubic():
    x = np.linspace(-0.1, 0.1, 41)
    y = 1.6 * x + 2.0 * x**3
    nonlin, slope = measure.linearity(x, y, full_scale=0.16)
    residual = y - np.polyval(np.polyfit(x, y, 1), x)
    assert nonlin == pytest.approx(100 * np.max(np.abs(residual)) / 0.16, rel=1e-9)
    assert 0.45 < nonlin < 0.55
    assert slope == pytest.approx(1.6 + 2.0 * 0.006, rel=0.05)


def test_linearity_sees_sign_and_scale():
    x = np.linspace(-0.1, 0.1, 21)
    assert measure.linearity(x, -1.6 * x, 0.16)[1] == pytest.approx(-1.6)
    small, _ = measure.linearity(x, 1.6 * x + x**3, 0.16)
    large, _ = measure.linearity(x, 1.6 * x + 2 * x**3, 0.16)
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_linearity_refuses_too_few_points():
    with pytest.raises(MeasureError):
        measure.linearity([0.0, 0.1], [0.0, 0.16], 0.16)


def test_least_in_both_orders():
    low = np.array([0.3, 0.05, 0.2])
    high = np.array([0.1, 0.09, 0.4])
    assert measure.least(low, high) == (pytest.approx(0.05), 0)
    assert measure.least(high, low) == (pytest.approx(0.05), 1)


# TIME DOMAIN
def test_window_mean_of_a_sine_and_offset():
    t = np.linspace(0, 20e-6, 20001)
    y = 0.08 + 0.05 * np.sin(2 * math.pi * 1e6 * t)
    assert measure.window_mean(t, y, 2e-6, 12e-6) == pytest.approx(0.08, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(t, y, 15e-6, 25e-6)


def test_settling_of_an_exponential():
    t = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    y = 0.16 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    settle = measure.settling_time(t, y, 1e-6, 0.16, 0.0016)
    assert settle == pytest.approx(tau * math.log(100), rel=1e-3)
    falling = 0.16 - y
    assert measure.settling_time(t, falling, 1e-6, 0.0, 0.0016) == pytest.approx(settle, rel=1e-3)


def test_settling_fails_when_the_record_ends_outside():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(t, t * 1e6, 0.0, 2.0, 0.01)


def test_flag_errors_counts_swapped_levels():
    t = np.linspace(0, 10e-6, 1001)
    flag = np.where(t > 5e-6, 1.8, 0.0)
    right = [(2e-6, 0), (8e-6, 1)]
    swapped = [(2e-6, 1), (8e-6, 0)]
    assert measure.flag_errors(t, flag, right, 1.8) == 0
    assert measure.flag_errors(t, flag, swapped, 1.8) == 2
    middle = np.full_like(t, 0.9)
    assert measure.flag_errors(t, middle, right, 1.8) == 2


def test_flag_errors_counts_a_mid_level_bridge():
    t = np.linspace(0, 10e-6, 1001)
    flag = np.where(t > 5e-6, 1.8, 0.0)
    bridge = np.where(t > 5e-6, 1.8, 0.0)
    right = [(2e-6, 0), (8e-6, 1)]
    assert measure.flag_errors(t, flag, right, 1.8, bridge) == 0
    bridge[t < 3e-6] = 0.9
    assert measure.flag_errors(t, flag, right, 1.8, bridge) == 1
    assert measure.flag_errors(t, flag, right, 1.8, np.full_like(t, 0.9)) == 2


def test_flag_errors_needs_samples_inside_the_record():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        measure.flag_errors(t, np.zeros_like(t), [(20e-6, 0)], 1.8)


# TABLES AND THE COMMAND
def test_garbled_tables_fail():
    for name in ("garbled_table.txt", "short_row_table.txt"):
        with pytest.raises(MeasureError):
            measure.read_table(os.path.join(HERE, "cases", name))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "system.txt"
    write_table(path, {"time": np.linspace(0, 1e-3, 11), "demod": np.zeros(11)})
    table = measure.read_table(path)
    with pytest.raises(MeasureError):
        measure.column(table, "flag")


def system_record(t):
    """A clean system record: 80 mV in range, flag high while the electrode is off."""
    vcm = np.full_like(t, 0.45) + 0.0004 * np.sin(2 * math.pi * 2e6 * t)
    demod = vcm + 0.08 + 0.01 * np.sin(2 * math.pi * 1e6 * t)
    off = ((t > 340e-6) & (t < 500e-6)) | (t > 696e-6)
    flag = np.where(off, 1.8, 0.0)
    return {"time": t, "demod": demod, "vcm": vcm, "flag": flag, "bridge": flag.copy()}


def run_system(folder):
    script = os.path.join(HERE, "..", "scripts", "measure.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, script, "system"], env=environment, capture_output=True, text=True)


def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path):
    t = np.linspace(0, 780e-6, 78001)
    write_table(tmp_path / "system.txt", system_record(t))
    result = run_system(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["demod_mv"]) == pytest.approx(80, abs=0.01)
    assert float(figures["flag_errors"]) == 0
    assert float(figures["vcm_ripple_mv"]) == pytest.approx(0.8, abs=0.01)
    (tmp_path / "system.txt").unlink()
    assert run_system(tmp_path).returncode != 0


def test_command_counts_an_early_flag_after_the_second_wake(tmp_path):
    t = np.linspace(0, 780e-6, 78001)
    record = system_record(t)
    early = (t > 670e-6) & (t < 696e-6)
    record["flag"][early] = 1.8
    write_table(tmp_path / "system.txt", record)
    figures = dict(line.split(" = ") for line in run_system(tmp_path).stdout.splitlines())
    assert float(figures["flag_errors"]) == 3


def test_command_fails_without_the_bridge_column(tmp_path):
    t = np.linspace(0, 780e-6, 78001)
    record = system_record(t)
    del record["bridge"]
    write_table(tmp_path / "system.txt", record)
    assert run_system(tmp_path).returncode != 0


# DECK TIMING
def test_deck_parameters_read_suffixes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param tpd=2u toff=302u fcar=1meg vdd_half={vdd/2}\n.param cload=5p\n")
    values = measure.deck_parameters(deck)
    assert values["tpd"] == pytest.approx(2e-6)
    assert values["toff"] == pytest.approx(302e-6)
    assert values["fcar"] == pytest.approx(1e6)
    assert values["cload"] == pytest.approx(5e-12)
    assert "vdd_half" not in values
    with pytest.raises(MeasureError):
        measure.parameter(values, "ton")


def test_deck_parameters_refuse_garbled_numbers(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param tpd=2uu\n")
    with pytest.raises(MeasureError):
        measure.deck_parameters(deck)
    with pytest.raises(MeasureError):
        measure.deck_parameters(tmp_path / "missing.sp")


def test_system_samples_follow_the_deck():
    samples = measure.system_samples(2e-6, 302e-6, 452e-6, 650e-6, 660e-6)
    levels = [level for _, level in samples]
    assert levels == [0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1]
    assert samples[6][0] == pytest.approx(400e-6)
    assert samples[9][0] == pytest.approx(640e-6)
    assert samples[14][0] == pytest.approx(691e-6)
    assert samples[-1][0] == pytest.approx(778e-6)


def test_crossing_interpolates_in_both_directions():
    t = np.linspace(0, 4, 401)
    y = np.concatenate((np.linspace(0, 2, 201), np.linspace(2, 0, 201)[1:]))
    assert measure.crossing(t, y, 0.5, True, 0.0) == pytest.approx(0.5, abs=1e-9)
    assert measure.crossing(t, y, 0.5, False, 0.0) == pytest.approx(3.5, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, y, 3.0, True, 0.0)


# POLARITY AND POWER-UP RECORDS
def polarity_record(t):
    """A clean polarity_flag record: polarity one clock behind CPOL, FLAG high 131 clocks after the return at 360 us."""
    polarity = np.zeros_like(t)
    for rise, fall in ((41.25e-6, 101.25e-6), (251.25e-6, 361.25e-6), (521.25e-6, 591.25e-6)):
        polarity[(t > rise) & (t < fall)] = 1.8
    flag = np.where(t > 490.25e-6, 1.8, 0.0)
    vcm = np.full_like(t, 0.45)
    return {"time": t, "demod": vcm + 0.08, "vcm": vcm, "flag": flag, "bridge": flag.copy(), "polarity": polarity}


def run_command(folder, bench):
    script = os.path.join(HERE, "..", "scripts", "measure.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, script, bench], env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_polarity_flag_clean_record(tmp_path):
    t = np.linspace(0, 740e-6, 74001)
    write_table(tmp_path / "polarity_flag.txt", polarity_record(t))
    figures = figures_of(run_command(tmp_path, "polarity_flag"))
    assert figures == {"flag_errors": 0, "polarity_errors": 0}


def test_polarity_flag_counts_a_short_hold_and_an_early_rise(tmp_path):
    t = np.linspace(0, 740e-6, 74001)
    record = polarity_record(t)
    record["flag"][(t > 595e-6) & (t < 650e-6)] = 0.0     # FLAG falls after a short hold
    record["flag"][(t > 420e-6) & (t < 490.25e-6)] = 1.8  # and rose before the hold ended
    record["bridge"] = record["flag"].copy()
    write_table(tmp_path / "polarity_flag.txt", record)
    assert figures_of(run_command(tmp_path, "polarity_flag"))["flag_errors"] == 2


def test_polarity_flag_counts_a_polarity_that_never_moves(tmp_path):
    t = np.linspace(0, 740e-6, 74001)
    record = polarity_record(t)
    record["polarity"][:] = 0.0
    write_table(tmp_path / "polarity_flag.txt", record)
    figures = figures_of(run_command(tmp_path, "polarity_flag"))
    assert figures == {"flag_errors": 0, "polarity_errors": 6}


def test_polarity_flag_counts_a_mid_level_bridge_and_needs_its_columns(tmp_path):
    t = np.linspace(0, 740e-6, 74001)
    record = polarity_record(t)
    record["bridge"][t > 600e-6] = 0.9
    write_table(tmp_path / "polarity_flag.txt", record)
    assert figures_of(run_command(tmp_path, "polarity_flag"))["flag_errors"] == 4
    del record["polarity"]
    write_table(tmp_path / "polarity_flag.txt", record)
    assert run_command(tmp_path, "polarity_flag").returncode != 0


def pd_from_zero_record(t, rise):
    flag = np.where(t > rise, 1.8, 0.0)
    vcm = np.full_like(t, 0.45)
    return {"time": t, "demod": vcm, "vcm": vcm, "flag": flag, "bridge": flag.copy(), "polarity": np.zeros_like(t)}


def test_pd_from_zero_clean_record_and_a_flag_that_never_rises(tmp_path):
    t = np.linspace(0, 135e-6, 13501)
    write_table(tmp_path / "pd_from_zero.txt", pd_from_zero_record(t, 44.25e-6))
    assert figures_of(run_command(tmp_path, "pd_from_zero")) == {"flag_errors": 0, "polarity_errors": 0}
    write_table(tmp_path / "pd_from_zero.txt", pd_from_zero_record(t, 1.0))
    assert figures_of(run_command(tmp_path, "pd_from_zero"))["flag_errors"] == 3
    (tmp_path / "pd_from_zero.txt").unlink()
    assert run_command(tmp_path, "pd_from_zero").returncode != 0


def test_polarity_samples_follow_the_deck():
    deck = measure.deck_parameters(os.path.join(HERE, "..", "benches", "polarity_flag.sp"))
    names = ("tpd", "tinvert", "tnormal", "tpulse", "tinvert_off", "toff", "tnormal_off", "tinvert_again",
             "tnormal_again", "tstop")
    samples = measure.polarity_samples(**{name: deck[name] for name in names})
    # low until the hold after the return with the electrode off ends, high from then on
    assert [level for when, level in samples if when < deck["tnormal_off"] + 125e-6] == [0] * 14
    assert all(level == 1 for when, level in samples if when > deck["tnormal_off"] + 135e-6)
    assert all(0 < when < deck["tstop"] for when, _ in samples)
