# Datasheet curves from bench runs

import math
import sys
from pathlib import Path

import numpy as np

from lichen.measure import (MeasureError, column, dc_level, gain_db, noise_figure_db,
                            read_table, read_touchstone, whole_cycles)

TONE_HZ = 2.45e9


# Frequency sweeps

def same_frequencies(reference, other, name):
    if len(reference) != len(other) or not np.allclose(reference, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{name}: frequencies differ from the other sweeps")


def sweep(sp_high, sp_low, ac_dir):
    """S11 in both ranges, gain in both ranges and the high-range noise figure.

    sp_high and sp_low are the curve_sp run folders at lowgain 0 and 1, ac_dir
    the curve_ac run folder of the same corner.
    """
    high = read_touchstone(Path(sp_high) / "curve.s2p")
    low = read_touchstone(Path(sp_low) / "curve.s2p")
    ac_dir = Path(ac_dir)
    gain_high = read_table(ac_dir / "gain_high.txt")
    gain_low = read_table(ac_dir / "gain_low.txt")
    noise = read_table(ac_dir / "noise_high.txt")

    frequency = column(gain_high, "frequency")
    same_frequencies(frequency, high.f, f"{sp_high}/curve.s2p")
    same_frequencies(frequency, low.f, f"{sp_low}/curve.s2p")
    same_frequencies(frequency, column(gain_low, "frequency"), f"{ac_dir}/gain_low.txt")
    same_frequencies(frequency, column(noise, "frequency"), f"{ac_dir}/noise_high.txt")

    return {
        "freq_ghz": frequency / 1e9,
        "s11_high_db": 20.0 * np.log10(np.abs(high.s[:, 0, 0])),
        "s11_low_db": 20.0 * np.log10(np.abs(low.s[:, 0, 0])),
        "gain_high_db": gain_db(column(gain_high, "v(out)"), column(gain_high, "v(port)")),
        "gain_low_db": gain_db(column(gain_low, "v(out)"), column(gain_low, "v(port)")),
        "nf_high_db": noise_figure_db(column(noise, "inoise_spectrum")),
    }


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


# Tables

FORMATS = {"freq_ghz": "{:.4f}", "time_ns": "{:.3f}", "out_dc_mv": "{:.3f}"}


def format_table(columns):
    names = list(columns)
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1:
        raise MeasureError("columns differ in length")
    lines = [" ".join(names)]
    for index in range(lengths.pop()):
        values = []
        for name in names:
            value = float(columns[name][index])
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite in row {index + 1}")
            values.append(FORMATS.get(name, "{:.3f}").format(value))
        lines.append(" ".join(values))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python -m lichen.curves sweep SP_HIGH_DIR SP_LOW_DIR AC_DIR\n"
             "       python -m lichen.curves range TRAN_DIR")
    try:
        if len(argv) == 4 and argv[0] == "sweep":
            print(format_table(sweep(*argv[1:])))
        elif len(argv) == 2 and argv[0] == "range":
            print(format_table(range_change_run(argv[1])))
        else:
            print(usage, file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"curves error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
