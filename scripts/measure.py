"""Figures of the Empiq testbenches, computed from ngspice wrdata tables."""
import math
import os
import re
import sys

import numpy as np


ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class MeasureError(Exception):
    pass


# TABLES
def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


# LINEARITY
def linearity(x, y, full_scale):
    """Largest deviation from the least-squares line, as a percentage of full scale, and the slope."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("linearity needs at least three distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return 100.0 * deviation / full_scale, slope


def least(*curves):
    """Smallest value over several curves, and the index of the curve that holds it."""
    if not curves:
        raise MeasureError("no curves")
    minima = [float(np.min(curve)) for curve in curves]
    index = int(np.argmin(minima))
    return minima[index], index


# TIME DOMAIN
def window_mean(t, y, start, stop):
    """Mean of y over [start, stop] by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start}..{stop} outside the record {t[0]}..{t[-1]}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def settling_time(t, y, start, final, band):
    """Time from start until y stays within band of final; the record must end inside the band."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t >= start
    if not np.any(after):
        raise MeasureError("settling: nothing after the start")
    outside = np.abs(y[after] - final) > band
    if outside[-1]:
        raise MeasureError("settling: the record ends outside the band")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = t[after]
    values = y[after]
    # crossing into the band between the last outside point and the next one
    t0, t1 = times[last], times[last + 1]
    e0 = abs(values[last] - final) - band
    e1 = abs(values[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def sample(t, y, when):
    t = np.asarray(t, dtype=float)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"sample at {when} outside the record")
    return float(np.interp(when, t, y))


def crossing(t, y, level, rising, start):
    """First time after START that y crosses LEVEL in the given direction."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    after = np.nonzero(t >= start)[0]
    for index in after[:-1]:
        before, next_value = y[index], y[index + 1]
        if (rising and before < 0 <= next_value) or (not rising and before > 0 >= next_value):
            return float(t[index] + (t[index + 1] - t[index]) * before / (before - next_value))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def logic_level(value, vdd):
    """1 or 0 within 10 % of a rail, else None (a mid level)."""
    if min(value, vdd - value) < 0.1 * vdd:
        return int(value > vdd / 2)
    return None


def flag_errors(t, flag, expected, vdd, bridge=None):
    """Count samples whose logic level differs from the expected one; expected is [(time, level)].

    With bridge, the sequencer's own output is held to the same level, so a mid level
    that a buffer turns into a full one still counts as wrong."""
    if not expected:
        raise MeasureError("no expected samples")
    errors = 0
    for when, level in expected:
        wrong = logic_level(sample(t, flag, when), vdd) != level
        if bridge is not None:
            wrong = wrong or logic_level(sample(t, bridge, when), vdd) != level
        errors += int(wrong)
    return errors


# BENCH FIGURES
def dc_v1(table):
    v1 = column(table, "electrode")
    vo = column(table, "vo")
    nonlin, slope = linearity(v1, vo, full_scale=0.16)
    margins = [column(table, f"headroom{index}") for index in range(1, 7)]
    headroom, _ = least(*margins)
    return {"nonlin_pct": nonlin, "gain_err_pct": 100 * (slope / 1.6 - 1), "headroom_mv": 1000 * headroom}


def power(table, tpd, tsettled, tcarrier):
    t = column(table, "time")
    vo = column(table, "vo")
    vout = column(table, "vout")
    figures = {}
    final = window_mean(t, vo, tsettled, tcarrier)
    figures["wake_us"] = 1e6 * settling_time(t[t <= tcarrier], vo[t <= tcarrier], tpd, final, 0.01 * 0.16)
    final_out = window_mean(t, vout, tsettled, tcarrier)
    figures["wake_vo_us"] = 1e6 * settling_time(t[t <= tcarrier], vout[t <= tcarrier], tpd, final_out, 0.01 * 0.16)
    return figures


def system(table, vdd, expected, window, ripple_window):
    t = column(table, "time")
    demod = column(table, "demod")
    vcm = column(table, "vcm")
    flag = column(table, "flag")
    bridge = column(table, "bridge")
    start, stop = window
    inside = (t >= ripple_window[0]) & (t <= ripple_window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples in the ripple window")
    return {
        "demod_mv": 1000 * (window_mean(t, demod, start, stop) - window_mean(t, vcm, start, stop)),
        "flag_errors": flag_errors(t, flag, expected, vdd, bridge),
        "vcm_ripple_mv": 1000 * float(np.ptp(vcm[inside])),
    }


def comparator(table, vdd, start):
    """Trip points on a slow ramp of DEMOD up and down, read where the output crosses half supply."""
    t = column(table, "time")
    demod = column(table, "demod")
    vth = column(table, "vth")
    output = column(table, "flag_raw")
    up = crossing(t, output, vdd / 2, True, start)
    down = crossing(t, output, vdd / 2, False, up)
    return {
        "hyst_mv": 1000 * (sample(t, demod, up) - sample(t, demod, down)),
        "trip_up_mv": 1000 * (sample(t, demod, up) - sample(t, vth, up)),
        "trip_dn_mv": 1000 * (sample(t, demod, down) - sample(t, vth, down)),
    }


# DECK TIMING
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a plain SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_parameters(path):
    """Plain numeric .param values of a testbench, so the figures use the deck's own timing."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if not value.startswith("{"):
                    values[name] = spice_number(value)
    return values


def parameter(values, name):
    if name not in values:
        raise MeasureError(f"the testbench has no .param {name}")
    return values[name]


def system_samples(tpd, toff, ton, tsleep, twake):
    """Expected FLAG levels: in the mask, electrode on, off, back on, then asleep and
    woken with the electrode off, where the mask must hold FLAG low before it rises."""
    return [
        (tpd + 8e-6, 0), (tpd + 18e-6, 0), (tpd + 28e-6, 0),
        (tpd + 98e-6, 0), (tpd + 198e-6, 0), (toff - 12e-6, 0),
        (toff + 98e-6, 1), (ton - 12e-6, 1),
        (ton + 148e-6, 0), (ton + 188e-6, 0),
        (tsleep + 5e-6, 0),
        (twake + 6e-6, 0), (twake + 16e-6, 0), (twake + 26e-6, 0), (twake + 31e-6, 0),
        (twake + 98e-6, 1), (twake + 118e-6, 1),
    ]


def pd_from_zero_samples(tpd, tstop):
    """Expected FLAG levels for a wake-up with the electrode off and PD high from time zero: low in
    power-down and through the mask, high once DEMOD has crossed VTH."""
    return [(1e-6, 0), (tpd - 2e-6, 0), (tpd + 6e-6, 0), (tpd + 16e-6, 0), (tpd + 26e-6, 0), (tpd + 31e-6, 0),
            (tpd + 98e-6, 1), (tpd + 118e-6, 1), (tstop - 2e-6, 1)]


def pd_from_zero(table, vdd, expected):
    t = column(table, "time")
    polarity_low = [(when, 0) for when, _ in expected]
    return {
        "flag_errors": flag_errors(t, column(table, "flag"), expected, vdd, column(table, "bridge")),
        "polarity_errors": flag_errors(t, column(table, "polarity"), polarity_low, vdd),
    }


def polarity_samples(tpd, tinvert, tnormal, tpulse, tinvert_off, toff, tnormal_off, tinvert_again,
                     tnormal_again, tstop):
    """Expected FLAG levels through polarity changes. FLAG holds while CPOL is high and for 128 clocks
    after it returns, so the electrode that came off while inverted is flagged only after that hold."""
    return [
        (tpd + 8e-6, 0), (tpd + 18e-6, 0), (tpd + 28e-6, 0), (tinvert - 5e-6, 0),
        (tinvert + 20e-6, 0), (tnormal - 5e-6, 0), (tnormal + 20e-6, 0), (tnormal + 100e-6, 0),
        (tpulse + 5e-6, 0), (tinvert_off - 5e-6, 0),
        (toff + 20e-6, 0), (tnormal_off - 5e-6, 0), (tnormal_off + 20e-6, 0), (tnormal_off + 120e-6, 0),
        (tnormal_off + 140e-6, 1), (tinvert_again - 5e-6, 1),
        (tinvert_again + 20e-6, 1), (tnormal_again - 5e-6, 1), (tnormal_again + 20e-6, 1),
        (tnormal_again + 120e-6, 1), (tnormal_again + 140e-6, 1), (tstop - 10e-6, 1),
    ]


def polarity_levels(tinvert, tnormal, tinvert_off, tnormal_off, tinvert_again, tnormal_again):
    """Expected synchronised polarity, 5 us clear of each CPOL edge."""
    levels = []
    for rise, fall in ((tinvert, tnormal), (tinvert_off, tnormal_off), (tinvert_again, tnormal_again)):
        levels += [(rise - 5e-6, 0), (rise + 5e-6, 1), (fall - 5e-6, 1), (fall + 5e-6, 0)]
    return levels


def polarity_flag(table, vdd, expected, polarity_expected):
    t = column(table, "time")
    return {
        "flag_errors": flag_errors(t, column(table, "flag"), expected, vdd, column(table, "bridge")),
        "polarity_errors": flag_errors(t, column(table, "polarity"), polarity_expected, vdd),
    }


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: measure.py BENCH (reads BENCH.txt in $SIGNOFF_DIR)")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, f"{bench}.txt"))
    deck = deck_parameters(os.path.join(ROOT, "benches", f"{bench}.sp"))
    if bench == "dc_v1":
        figures = dc_v1(table)
    elif bench == "power":
        figures = power(table, *(parameter(deck, name) for name in ("tpd", "tsettled", "tcarrier")))
    elif bench == "comparator":
        figures = comparator(table, float(os.environ["SIGNOFF_VDD"]), start=100e-6)
    elif bench == "system":
        vdd = float(os.environ["SIGNOFF_VDD"])
        tpd, toff, ton, tsleep, twake = (parameter(deck, name) for name in ("tpd", "toff", "ton", "tsleep", "twake"))
        # ten whole carrier periods from 290 us after PD falls; ripple over the 40 us before them
        figures = system(table, vdd, system_samples(tpd, toff, ton, tsleep, twake),
                         window=(tpd + 290e-6, tpd + 300e-6), ripple_window=(tpd + 250e-6, tpd + 290e-6))
    elif bench == "polarity_flag":
        vdd = float(os.environ["SIGNOFF_VDD"])
        times = {name: parameter(deck, name) for name in (
            "tpd", "tinvert", "tnormal", "tpulse", "tinvert_off", "toff", "tnormal_off", "tinvert_again",
            "tnormal_again", "tstop")}
        figures = polarity_flag(table, vdd, polarity_samples(**times), polarity_levels(
            *(times[name] for name in ("tinvert", "tnormal", "tinvert_off", "tnormal_off", "tinvert_again",
                                       "tnormal_again"))))
    elif bench == "pd_from_zero":
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = pd_from_zero(table, vdd, pd_from_zero_samples(parameter(deck, "tpd"), parameter(deck, "tstop")))
    else:
        raise MeasureError(f"no figures for bench {bench}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
