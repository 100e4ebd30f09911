# Datasheet curves from bench runs

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from lichen.measure import (TONE_HALF_WINDOW_S, TONE_LEAD_S, WAKE_EDGE_S, MeasureError, check_resolved,
                            column, dc_level, gain_db, level_sweep, noise_figure_db, read_table, read_touchstone,
                            tone_amplitude, whole_cycles)

TONE_HZ = 2.45e9
CONFIG = "signoff/lichen_rx.toml"


# Frequency sweeps

def same_frequencies(reference, other, name):
    if len(reference) != len(other) or not np.allclose(reference, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{name}: frequencies differ from the other sweeps")


def sweep(sp_high, sp_low, ac_dir):
    """S11, gain and noise figure in both ranges.

    sp_high and sp_low are the curve_sp run folders at lowgain 0 and 1, ac_dir
    the curve_ac run folder of the same corner.
    """
    high = read_touchstone(Path(sp_high) / "curve.s2p")
    low = read_touchstone(Path(sp_low) / "curve.s2p")
    ac_dir = Path(ac_dir)
    gain_high = read_table(ac_dir / "gain_high.txt")
    gain_low = read_table(ac_dir / "gain_low.txt")
    noise = read_table(ac_dir / "noise_high.txt")
    noise_low = read_table(ac_dir / "noise_low.txt")

    frequency = column(gain_high, "frequency")
    same_frequencies(frequency, high.f, f"{sp_high}/curve.s2p")
    same_frequencies(frequency, low.f, f"{sp_low}/curve.s2p")
    same_frequencies(frequency, column(gain_low, "frequency"), f"{ac_dir}/gain_low.txt")
    same_frequencies(frequency, column(noise, "frequency"), f"{ac_dir}/noise_high.txt")
    same_frequencies(frequency, column(noise_low, "frequency"), f"{ac_dir}/noise_low.txt")

    return {
        "freq_ghz": frequency / 1e9,
        "s11_high_db": 20.0 * np.log10(np.abs(high.s[:, 0, 0])),
        "s11_low_db": 20.0 * np.log10(np.abs(low.s[:, 0, 0])),
        "gain_high_db": gain_db(column(gain_high, "v(out)"), column(gain_high, "v(port)")),
        "gain_low_db": gain_db(column(gain_low, "v(out)"), column(gain_low, "v(port)")),
        "nf_high_db": noise_figure_db(column(noise, "inoise_spectrum")),
        "nf_low_db": noise_figure_db(column(noise_low, "inoise_spectrum")),
    }


# Compression

def compression(run_dir):
    """Gain against available input power, from a level sweep's run folder."""
    powers, gains = level_sweep(Path(run_dir))
    order = np.argsort(powers)
    return {"input_dbm": np.asarray(powers)[order], "gain_db": np.asarray(gains)[order]}


# Range change

def tone_fit_amplitude(time, value, frequency, t_start, t_stop):
    """Amplitude of a tone fitted together with a straight line over the whole cycles in a window.

    measure.tone_amplitude removes the line before it takes the tone, and over a cycle
    or two the line takes part of the tone with it, so the two are fitted at once here.
    """
    grid, samples = whole_cycles(time, value, frequency, t_start, t_stop)
    ramp = (grid - grid[0]) / (grid[-1] - grid[0])
    phase = 2.0 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(ramp), ramp, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(coefficients[2], coefficients[3])


def range_change(time, out, port, frequency=TONE_HZ, cycles=1):
    """Output DC level and gain over each group of whole tone cycles of a transient.

    Each window starts at a whole number of tone periods from t = 0. The time of a
    row is the middle of its window.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 8:
        raise MeasureError("waveform is empty")
    span = cycles / frequency
    windows = math.floor((time[-1] - time[0]) / span + 1e-9)
    if windows < 1:
        raise MeasureError("waveform is shorter than one window")

    rows = {"time_ns": [], "out_dc_mv": [], "gain_db": []}
    for index in range(windows):
        t_start = time[0] + index * span
        t_stop = t_start + span
        input_amplitude = tone_fit_amplitude(time, port, frequency, t_start, t_stop)
        if input_amplitude <= 0:
            raise MeasureError(f"no input tone in the window at {t_start:g} s")
        output_amplitude = tone_fit_amplitude(time, out, frequency, t_start, t_stop)
        rows["time_ns"].append(1e9 * (t_start + t_stop) / 2)
        rows["out_dc_mv"].append(1e3 * dc_level(time, out, frequency, t_start, t_stop))
        rows["gain_db"].append(20.0 * math.log10(output_amplitude / input_amplitude))
    return {name: np.array(values) for name, values in rows.items()}


def range_change_run(run_dir, cycles=1):
    table = read_table(Path(run_dir) / "tran.txt")
    return range_change(column(table, "time"), column(table, "v(out)"), column(table, "v(port)"),
                        cycles=cycles)


# Wake-up

WAKE_QUANTITIES = ("gain", "out", "idd")
SETTLING_ROWS = {"gain": "wakeup_gain", "out": "wakeup_out", "idd": "wakeup_current"}


def settling_limits(config=CONFIG):
    """How near its settled value each quantity must stay: dB, mV and percent.

    They are the limits of the wake-up rows at 3 us, from the configuration and the file it includes.
    """
    rows = {}
    path = Path(config)
    while path is not None:
        if not path.is_file():
            raise MeasureError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: not readable TOML ({error})") from None
        rows.update({row.get("name"): row for row in data.get("spec", [])})
        path = Path(data["include"]) if "include" in data else None

    limits = {}
    for quantity, row in SETTLING_ROWS.items():
        if row not in rows or "max" not in rows[row]:
            raise MeasureError(f"{config}: no row {row} with a max")
        limits[quantity] = float(rows[row]["max"])
    return limits


def tone_windows(time, gate, lead=TONE_LEAD_S, span=2 * TONE_HALF_WINDOW_S):
    """Measuring windows of a gated tone: the last span of each stretch where the gate is fully on.

    The tone must have been on, from the gate's first rise, for lead before each window.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if gate.shape != time.shape:
        raise MeasureError("the tone gate and time differ in length")
    full = np.flatnonzero(gate >= 1.0 - 1e-6)
    if full.size == 0:
        raise MeasureError("the tone gate is never on")
    stretches = np.split(full, np.flatnonzero(np.diff(full) > 1) + 1)

    windows = []
    for stretch in stretches:
        rising = np.flatnonzero(gate[:stretch[0]] <= 1e-6)
        if rising.size == 0:
            raise MeasureError(f"the tone gate is on from the start of the run to {time[stretch[-1]]:g} s")
        tone_start = time[rising[-1]]
        t_stop = time[stretch[-1]]
        t_start = t_stop - span
        if t_start - tone_start < lead * (1 - 1e-6):
            raise MeasureError(f"the tone at {t_stop:g} s starts {1e9 * (t_start - tone_start):.3g} ns "
                               f"before its window, not {1e9 * lead:.3g} ns")
        windows.append((t_start, t_stop))
    return windows


def window_states(path, frequency=TONE_HZ):
    """Gain in dB, out's DC level in mV and supply current in mA in each tone window of a run."""
    table = read_table(path)
    time = column(table, "time")
    out = column(table, "v(out)")
    port = column(table, "v(port)")
    supply = -column(table, "i(vdd)")
    states = []
    for t_start, t_stop in tone_windows(time, column(table, "v(tone_gate)")):
        check_resolved(time, frequency, t_start, t_stop)
        port_amplitude = tone_amplitude(time, port, frequency, t_start, t_stop)
        out_amplitude = tone_amplitude(time, out, frequency, t_start, t_stop)
        if port_amplitude <= 0 or out_amplitude <= 0:
            raise MeasureError(f"{path}: no tone in the window at {t_start:g} s")
        states.append({
            "time_s": (t_start + t_stop) / 2,
            "gain": 20.0 * math.log10(out_amplitude / port_amplitude),
            "out": 1e3 * dc_level(time, out, frequency, t_start, t_stop),
            "idd": 1e3 * dc_level(time, supply, frequency, t_start, t_stop),
        })
    return states


def off_settled(quantity, value, settled):
    """How far a value lies from its settled one: dB, mV, or percent for the supply current."""
    if quantity == "idd":
        if settled <= 0:
            raise MeasureError("the settled supply current is not positive")
        return 100.0 * (value / settled - 1.0)
    return value - settled


def settling_time(times, values, settled, limit, quantity):
    """The earliest window time from which the quantity stays within limit of its settled value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape:
        raise MeasureError(f"no windows of {quantity} to settle in")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"the windows of {quantity} are not in time order")
    outside = [index for index, value in enumerate(values)
               if abs(off_settled(quantity, value, settled)) > limit]
    if not outside:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError(f"{quantity} is still {off_settled(quantity, values[-1], settled):.3g} off its "
                           f"settled value in the last window, so it does not settle within the run")
    return float(times[outside[-1] + 1])


def wakeup_range(run_dir, limits, edge=WAKE_EDGE_S):
    """Each window of a wake-up, timed from the edge, the settled values and the settling times."""
    run_dir = Path(run_dir)
    woken = window_states(run_dir / "wakeup.txt")
    settled = window_states(run_dir / "settled.txt")[0]
    times = np.array([state["time_s"] - edge for state in woken]) * 1e9
    if times[0] <= 0:
        raise MeasureError(f"{run_dir}/wakeup.txt: a tone window lies before the edge at {edge:g} s")
    result = {"time_ns": times}
    for quantity in WAKE_QUANTITIES:
        values = np.array([state[quantity] for state in woken])
        result[quantity] = values
        result[f"{quantity}_settled"] = settled[quantity]
        result[f"{quantity}_settling_ns"] = settling_time(times, values, settled[quantity],
                                                          limits[quantity], quantity)
    return result


WAKE_UNITS = {"gain": "db", "out": "mv", "idd": "ma"}


def wakeup(high_dir, low_dir, limits):
    """Both ranges' wake-ups side by side, with a settled row and a settling row."""
    ranges = {"high": wakeup_range(high_dir, limits), "low": wakeup_range(low_dir, limits)}
    if not np.allclose(ranges["high"]["time_ns"], ranges["low"]["time_ns"], rtol=0, atol=1e-3):
        raise MeasureError(f"{high_dir} and {low_dir} have different tone windows")
    columns = {"time_ns": ranges["high"]["time_ns"]}
    settled = {}
    settling = {}
    for name, result in ranges.items():
        for quantity in WAKE_QUANTITIES:
            key = f"{quantity}_{name}_{WAKE_UNITS[quantity]}"
            columns[key] = result[quantity]
            settled[key] = result[f"{quantity}_settled"]
            settling[key] = result[f"{quantity}_settling_ns"]
    return columns, settled, settling


def format_wakeup(columns, settled, settling, limits):
    lines = [f"# settling: the first window time from which each figure stays within {limits['gain']:g} dB, "
             f"{limits['out']:g} mV or {limits['idd']:g} % of its settled value",
             format_table(columns)]
    names = [name for name in columns if name != "time_ns"]
    lines.append(" ".join(["settled"] + [format_value(name, settled[name]) for name in names]))
    lines.append(" ".join(["settling_ns"] + [f"{settling[name]:.1f}" for name in names]))
    return "\n".join(lines)


# Tables

FORMATS = {"freq_ghz": "{:.4f}", "time_ns": "{:.3f}", "out_dc_mv": "{:.3f}", "idd_high_ma": "{:.4f}",
           "idd_low_ma": "{:.4f}"}


def format_value(name, value, row=None):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite" + (f" in row {row}" if row else ""))
    return FORMATS.get(name, "{:.3f}").format(value)


def format_table(columns):
    names = list(columns)
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise MeasureError("columns differ in length")
    lines = [" ".join(names)]
    for index in range(lengths.pop()):
        lines.append(" ".join(format_value(name, columns[name][index], index + 1) for name in names))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python -m lichen.curves sweep SP_HIGH_DIR SP_LOW_DIR AC_DIR\n"
             "       python -m lichen.curves range TRAN_DIR\n"
             "       python -m lichen.curves compression LEVEL_DIR\n"
             "       python -m lichen.curves wakeup HIGH_DIR LOW_DIR")
    try:
        if len(argv) == 4 and argv[0] == "sweep":
            print(format_table(sweep(*argv[1:])))
        elif len(argv) == 2 and argv[0] == "range":
            print(format_table(range_change_run(argv[1])))
        elif len(argv) == 2 and argv[0] == "compression":
            print(format_table(compression(argv[1])))
        elif len(argv) == 3 and argv[0] == "wakeup":
            limits = settling_limits()
            print(format_wakeup(*wakeup(argv[1], argv[2], limits), limits))
        else:
            print(usage, file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"curves error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
