# Lichen-RX bench measurements

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0
SOURCE_OHM = 50.0

S11_BAND_HZ = (2.40e9, 2.48e9)
STABILITY_BAND_HZ = (0.1e9, 10e9)


class MeasureError(Exception):
    """A bench result that is missing, garbled or cannot give the figure."""


# Operating point

TRANSIENT_OP_NOTE = "Transient op started"


def check_operating_point(log_path):
    """Fail if ngspice fell back to a transient operating point in this run.

    When direct Newton, gmin stepping and source stepping all fail, ngspice takes
    the end of a short transient as the operating point and says so only in a note.
    That state can be wrong while the deck goes on printing figures from it. Gmin
    and source stepping end in a true DC solution and pass.
    """
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path}: no run log to check the operating point in")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if TRANSIENT_OP_NOTE in line:
            raise MeasureError(f"{path}:{number}: the operating point fell back to a transient "
                               f"({line.strip()!r})")


# Readers

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A vector that ngspice writes as two columns under one name is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[-1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def read_touchstone(path):
    """Read a two-port Touchstone file through scikit-rf."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) == 0:
        raise MeasureError(f"{path}: not a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: an S-parameter is not finite")
    return network


def column(table, name):
    if name not in table:
        raise MeasureError(f"result has no vector {name}")
    return table[name]


# Worst-case picks

def worst(values, sense):
    """The worst of several figures: the least against a min, the greatest against a max."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value to pick from is not a number")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")


# Noise figure

def noise_factor(input_noise_v2, source_ohm=SOURCE_OHM, t_source=T_SOURCE):
    """Noise factor from the input-referred noise of all but the source, in V^2/Hz."""
    input_noise_v2 = np.asarray(input_noise_v2, dtype=float)
    if np.any(input_noise_v2 < 0):
        raise MeasureError("input-referred noise is negative")
    return 1.0 + input_noise_v2 / (4.0 * BOLTZMANN * t_source * source_ohm)


def noise_figure_db(input_noise_v2, source_ohm=SOURCE_OHM, t_source=T_SOURCE):
    return 10.0 * np.log10(noise_factor(input_noise_v2, source_ohm, t_source))


def share_noise_figure_db(noise_factor_total, share):
    """How much the noise figure falls if a source of this share of the output noise goes.

    share is that source's part of the output noise, the source resistor excluded.
    """
    if not 0.0 <= share <= 1.0:
        raise MeasureError(f"noise share {share} is outside 0 to 1")
    excess = noise_factor_total - 1.0
    return 10.0 * math.log10(noise_factor_total) - 10.0 * math.log10(1.0 + excess * (1.0 - share))


# Gain

def gain_db(v_out, v_port):
    """Voltage gain abs(V(out)/V(port)) in dB."""
    v_out = np.asarray(v_out)
    v_port = np.asarray(v_port)
    if np.any(np.abs(v_port) == 0):
        raise MeasureError("port voltage is zero")
    return 20.0 * np.log10(np.abs(v_out / v_port))


def gain_step_db(gain_high_db, gain_low_db):
    """How far the low-gain range lies below the high-gain range."""
    return float(gain_high_db) - float(gain_low_db)


# S-parameters

def band(network, f_min, f_max):
    mask = (network.f >= f_min * (1 - 1e-9)) & (network.f <= f_max * (1 + 1e-9))
    if not np.any(mask):
        raise MeasureError(f"no frequency between {f_min:g} and {f_max:g} Hz")
    return mask


def s11_worst_db(network, f_min=S11_BAND_HZ[0], f_max=S11_BAND_HZ[1]):
    mask = band(network, f_min, f_max)
    return worst(20.0 * np.log10(np.abs(network.s[mask, 0, 0])), "max")


def rollett(network, f_min=STABILITY_BAND_HZ[0], f_max=STABILITY_BAND_HZ[1]):
    """Least Rollett K and greatest abs(Delta) over the band."""
    mask = band(network, f_min, f_max)
    s = network.s[mask]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = network.stability[mask]
    return worst(k, "min"), worst(delta, "max")


# Tone amplitude

def whole_cycles(time, value, frequency, t_start, t_stop):
    """The waveform resampled uniformly over the whole cycles from t_start on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 8:
        raise MeasureError("waveform is empty or its vectors differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    cycles = math.floor((t_stop - t_start) * frequency + 1e-9)
    if cycles < 1:
        raise MeasureError("window holds no whole cycle")
    t_end = t_start + cycles / frequency
    if t_start < time[0] or t_end > time[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the waveform")

    points = 64 * cycles
    grid = t_start + np.arange(points) * (t_end - t_start) / points
    return grid, np.interp(grid, time, value)


def dc_level(time, value, frequency, t_start, t_stop):
    """Mean of a waveform over the whole tone cycles in the window."""
    return float(np.mean(whole_cycles(time, value, frequency, t_start, t_stop)[1]))


def tone_amplitude(time, value, frequency, t_start, t_stop):
    """Amplitude of a tone over the whole cycles that fit from t_start to t_stop.

    The waveform is resampled on a uniform grid, a straight line is fitted and
    removed so a settling DC level does not leak in, and the amplitude is taken
    by a quadrature DFT at the tone frequency.
    """
    grid, samples = whole_cycles(time, value, frequency, t_start, t_stop)

    slope, offset = np.polyfit(grid - t_start, samples, 1)
    samples = samples - (offset + slope * (grid - t_start))

    phase = 2.0 * np.pi * frequency * grid
    in_phase = 2.0 * np.mean(samples * np.cos(phase))
    quadrature = 2.0 * np.mean(samples * np.sin(phase))
    return math.hypot(in_phase, quadrature)


# Compression

def p1db_dbm(input_dbm, gain_db_values):
    """Input 1 dB compression point from a rising level sweep.

    The small-signal gain is that of the lowest level; the point is
    interpolated where the gain first falls 1 dB below it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gains = np.asarray(gain_db_values, dtype=float)
    if input_dbm.size < 2 or input_dbm.shape != gains.shape:
        raise MeasureError("level sweep needs two or more levels with a gain each")
    order = np.argsort(input_dbm)
    input_dbm = input_dbm[order]
    compression = gains[order][0] - gains[order]
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        raise MeasureError("gain never fell by 1 dB in the sweep")
    index = above[0]
    if index == 0:
        raise MeasureError("gain is compressed at the lowest level")
    x0, x1 = input_dbm[index - 1], input_dbm[index]
    y0, y1 = compression[index - 1], compression[index]
    return float(x0 + (1.0 - y0) * (x1 - x0) / (y1 - y0))


def dbm_to_emf_peak(power_dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of a source whose available power is power_dbm."""
    return math.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (power_dbm / 10.0))


# Bench post-processing

def post_ac(run_dir):
    gains = []
    for name in ("ac_high.txt", "ac_low.txt"):
        table = read_table(run_dir / name)
        gain = gain_db(column(table, "v(out)"), column(table, "v(port)"))
        if gain.size != 1:
            raise MeasureError(f"{name}: needs one frequency, has {gain.size}")
        gains.append(float(gain[0]))
    high, low = gains
    return {"gain_high_db": high, "gain_low_db": low, "step_db": gain_step_db(high, low)}


def post_noise(run_dir):
    figures = {}
    for name, path in (("nf_db", "noise.txt"), ("nf_low_db", "noise_low.txt")):
        table = read_table(run_dir / path)
        if float(column(table, "onoise_spectrum")[0]) <= 0:
            raise MeasureError(f"{path}: output noise is not positive")
        figures[name] = float(noise_figure_db(column(table, "inoise_spectrum"))[0])
    return figures


def post_rfeed(run_dir):
    table = read_table(run_dir / "rfeed.txt")
    factor = float(noise_factor(column(table, "inoise_spectrum"))[0])
    total = float(column(table, "onoise_spectrum")[0])
    rfeed = float(column(table, "onoise_rfeed")[0])
    if total <= 0:
        raise MeasureError("output noise is not positive")
    share = rfeed / total
    return {"rfeed_share": share, "rfeed_nf_db": share_noise_figure_db(factor, share)}


def post_sp(run_dir):
    stability = read_touchstone(run_dir / "wide.s2p")
    matching = read_touchstone(run_dir / "band.s2p")
    k_min, delta_max = rollett(stability)
    return {"s11_db": s11_worst_db(matching), "k_min": k_min, "delta_max": delta_max}


RANGE_EDGES_S = (25e-9, 60e-9)
SETTLE_DELAY_S = 20e-9
SETTLE_HALF_WINDOW_S = 2e-9


def settling_error(time, out, port, frequency, edge, settled_dc, settled_gain_db):
    """Output DC in mV and gain in dB, 20 ns after an edge, less their settled values.

    Both are taken over the whole tone cycles in a window centred 20 ns after the edge.
    """
    t_start = edge + SETTLE_DELAY_S - SETTLE_HALF_WINDOW_S
    t_stop = edge + SETTLE_DELAY_S + SETTLE_HALF_WINDOW_S
    dc = dc_level(time, out, frequency, t_start, t_stop)
    gain = 20.0 * math.log10(tone_amplitude(time, out, frequency, t_start, t_stop)
                             / tone_amplitude(time, port, frequency, t_start, t_stop))
    return 1e3 * (dc - settled_dc), gain - settled_gain_db


def post_tran(run_dir, frequency=2.45e9):
    table = read_table(run_dir / "tran.txt")
    time = column(table, "time")
    out = column(table, "v(out)")
    port = column(table, "v(port)")
    settled_table = read_table(run_dir / "tran_low_settled.txt")
    settled_time = column(settled_table, "time")
    settled_out = column(settled_table, "v(out)")
    settled_port = column(settled_table, "v(port)")

    def window_gain(time, out, port, t_start, t_stop):
        return 20.0 * math.log10(tone_amplitude(time, out, frequency, t_start, t_stop)
                                 / tone_amplitude(time, port, frequency, t_start, t_stop))

    # measure 20 ns after each pin change at 25 ns and 60 ns
    to_low, to_high = RANGE_EDGES_S
    first = window_gain(time, out, port, 15e-9, to_low)
    low = window_gain(time, out, port, to_low + SETTLE_DELAY_S, to_high)
    high = window_gain(time, out, port, to_high + SETTLE_DELAY_S, 90e-9)

    # settled levels: the high range before the first change, the low range from a run held there
    high_dc = dc_level(time, out, frequency, 15e-9, to_low)
    low_dc = dc_level(settled_time, settled_out, frequency, 15e-9, to_low)
    low_settled = window_gain(settled_time, settled_out, settled_port, 15e-9, to_low)
    dc_to_low, gain_to_low = settling_error(time, out, port, frequency, to_low, low_dc, low_settled)
    dc_to_high, gain_to_high = settling_error(time, out, port, frequency, to_high, high_dc, first)

    return {
        "gain_first_db": first,
        "gain_low_db": low,
        "gain_high_db": high,
        "step_db": gain_step_db(high, low),
        "gain_low_settled_db": low_settled,
        "out_settle_to_low_mv": dc_to_low,
        "out_settle_to_high_mv": dc_to_high,
        "gain_settle_to_low_db": gain_to_low,
        "gain_settle_to_high_db": gain_to_high,
        "out_settle_mv": worst([abs(dc_to_low), abs(dc_to_high)], "max"),
        "gain_settle_db": worst([abs(gain_to_low), abs(gain_to_high)], "max"),
    }


def level_sweep(run_dir, frequency=2.45e9):
    """Available input power (dBm) and gain (dB) of each level file of a sweep."""
    levels = sorted(run_dir.glob("level_*.txt"))
    if len(levels) < 2:
        raise MeasureError(f"{run_dir}: fewer than two level files")
    powers, gains = [], []
    for path in levels:
        table = read_table(path)
        time = column(table, "time")
        t_stop = time[-1]
        t_start = t_stop - 4e-9
        out = tone_amplitude(time, column(table, "v(out)"), frequency, t_start, t_stop)
        port = tone_amplitude(time, column(table, "v(port)"), frequency, t_start, t_stop)
        level = path.stem.split("_", 1)[1]
        try:
            powers.append(float(level.replace("m", "-", 1)) + 0.0)
        except ValueError:
            raise MeasureError(f"{path}: level {level!r} is not a power in dBm") from None
        gains.append(20.0 * math.log10(out / port))
    return powers, gains


def post_linearity(run_dir, frequency=2.45e9):
    return {"p1db_dbm": p1db_dbm(*level_sweep(run_dir, frequency))}


def post_log(run_dir):
    """Nothing beyond the run log's check, for a deck that prints its own figures."""
    return {}


WAKE_EDGE_S = 100e-9
WAKE_DELAY_S = 3e-6
TONE_LEAD_S = 10e-9
TONE_HALF_WINDOW_S = 2e-9
SETTLED_TONE_START_S = 2e-9
STEPS_PER_CYCLE = 8
WAKE_SEQUENCES = (("wake", "wakeup.txt", "settled.txt"),)
MODE_SEQUENCES = (
    ("standby_move", "standby_move.txt", "settled_other.txt"),
    ("late_move", "late_move.txt", "settled_other.txt"),
)


def check_resolved(time, frequency, t_start, t_stop, steps_per_cycle=STEPS_PER_CYCLE):
    """Fail unless every time step in the window is short against the tone's period.

    A small tone moves too little charge for ngspice's step control, which then
    steps over it and gives a wrong amplitude without any warning.
    """
    time = np.asarray(time, dtype=float)
    inside = time[(time >= t_start) & (time <= t_stop)]
    if inside.size < 2:
        raise MeasureError(f"no time points from {t_start:g} to {t_stop:g} s")
    longest = float(np.max(np.diff(inside)))
    if longest > 1.0 / (steps_per_cycle * frequency):
        raise MeasureError(f"a time step of {longest * 1e12:.3g} ps from {t_start:g} to {t_stop:g} s "
                           f"does not resolve the tone (at most 1/{steps_per_cycle} of a cycle)")


def tone_state(path, frequency, t_start, t_stop):
    """Gain in dB, out's DC level in V and supply current in A over the whole cycles of a window.

    The supply current is that out of the vdd source, so positive into the IP.
    """
    table = read_table(path)
    time = column(table, "time")
    out = column(table, "v(out)")
    port = column(table, "v(port)")
    supply = -column(table, "i(vdd)")
    check_resolved(time, frequency, t_start, t_stop)
    port_amplitude = tone_amplitude(time, port, frequency, t_start, t_stop)
    if port_amplitude <= 0:
        raise MeasureError(f"{path}: no tone at the port")
    gain = 20.0 * math.log10(tone_amplitude(time, out, frequency, t_start, t_stop) / port_amplitude)
    return gain, dc_level(time, out, frequency, t_start, t_stop), dc_level(time, supply, frequency, t_start, t_stop)


def settling_errors(run_dir, sequences, frequency=2.45e9):
    mark = WAKE_EDGE_S + WAKE_DELAY_S
    settled_mark = SETTLED_TONE_START_S + TONE_LEAD_S + TONE_HALF_WINDOW_S
    figures = {}
    for name, path, settled_path in sequences:
        gain, dc, supply = tone_state(run_dir / path, frequency,
                                      mark - TONE_HALF_WINDOW_S, mark + TONE_HALF_WINDOW_S)
        settled_gain, settled_dc, settled_supply = tone_state(
            run_dir / settled_path, frequency,
            settled_mark - TONE_HALF_WINDOW_S, settled_mark + TONE_HALF_WINDOW_S)
        if settled_supply <= 0:
            raise MeasureError(f"{settled_path}: the settled supply current is not positive")
        gain_error = gain - settled_gain
        out_error = 1e3 * (dc - settled_dc)
        supply_error = 100.0 * (supply / settled_supply - 1.0)
        figures.update({
            f"{name}_gain_3us_db": gain,
            f"{name}_gain_settled_db": settled_gain,
            f"{name}_gain_error_db": gain_error,
            f"{name}_out_error_mv": out_error,
            f"{name}_idd_3us_ma": 1e3 * supply,
            f"{name}_idd_settled_ma": 1e3 * settled_supply,
            f"{name}_idd_error_pct": supply_error,
            f"{name}_gain_db": abs(gain_error),
            f"{name}_out_mv": abs(out_error),
            f"{name}_idd_pct": abs(supply_error),
        })
    return figures


def post_wakeup(run_dir):
    return settling_errors(run_dir, WAKE_SEQUENCES)


def post_modes(run_dir):
    return settling_errors(run_dir, MODE_SEQUENCES)


POSTS = {
    "log": post_log,
    "ac": post_ac,
    "noise": post_noise,
    "rfeed": post_rfeed,
    "sp": post_sp,
    "tran": post_tran,
    "linearity": post_linearity,
    "wakeup": post_wakeup,
    "modes": post_modes,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in POSTS:
        print(f"usage: python -m lichen.measure {{{'|'.join(POSTS)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_operating_point(run_dir / "run.log")
        figures = POSTS[argv[0]](run_dir)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
