# Lichen-RX datasheet from recorded runs

import csv
import importlib
import io
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lichen.measure import RANGE_EDGES_S, MeasureError, p1db_dbm

SPEC_FILES = ("signoff/lichen_rx.limits.toml", "signoff/lichen_rx.toml")
SCHEMATIC_RECORD = "runs/signoff_schematic.md"
EXTRACTED_RECORD = "runs/signoff_extracted.md"
MISMATCH_RECORD = "runs/mismatch_60.md"
CURVE_RECORD = "runs/curves_extracted_{corner}.txt"
RANGE_RECORD = "runs/range_change_extracted_tt.txt"
WAKE_RECORD = "runs/wakeup_extracted_{corner}.txt"
MODEL_RECORD = "runs/model_{corner}.txt"
COMPRESSION_RECORD = "runs/compression_extracted_tt_low.txt"
LAYOUT_PLOTS = ("doc/lichen_rx_layout.png", "doc/lna_core_layout.png", "doc/lna_buffer_layout.png")

MODEL_CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "ss_hot_high")
CURVE_CORNERS = ("tt", "ss")
CURVE_COLUMNS = ("freq_ghz", "s11_high_db", "s11_low_db", "gain_high_db", "gain_low_db", "nf_high_db", "nf_low_db")
COMPRESSION_COLUMNS = ("input_dbm", "gain_db")
TONE_GHZ = 2.45
RANGE_COLUMNS = ("time_ns", "out_dc_mv", "gain_db")
WAKE_CORNERS = ("tt", "ss_cold")
WAKE_RANGES = ("high", "low")
WAKE_QUANTITIES = (("gain", "db"), ("out", "mv"), ("idd", "ma"))
WAKE_COLUMNS = ("time_ns",) + tuple(f"{quantity}_{name}_{unit}" for name in WAKE_RANGES
                                    for quantity, unit in WAKE_QUANTITIES)
STANDBY_BENCHES = ("standby", "wakeup", "modes")
WAKE_ROWS = {"gain": "wakeup_gain", "out": "wakeup_out", "idd": "wakeup_current"}
WAKE_GAIN_FLOOR_DB = -20.0
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
MISMATCH_FIGURES = {
    "supply_current_mismatch": ("Supply current, high range (mA)", "Supply current, low range (mA)"),
    "gain_mismatch": ("Gain, high range (dB)",),
    "gain_step_mismatch": ("Gain step (dB)",),
    "nf_db": ("Noise figure at ss, high range (dB)",),
}
MODEL_ROW = "model_nf"
NOISE_SPLIT_RECORD = "runs/noise_split_pex_{corner}.txt"
NOISE_SPLIT_CORNERS = ("tt", "ss")
# each group of the split beside the model's term for it; the buffer's three share one term
NOISE_GROUPS = (
    ("M1", "f_drain"),
    ("loss of Lg", "f_lg_loss"),
    ("loss of Ls", "f_ls_loss"),
    ("Rseries", "f_series"),
    ("cascodes and their switches", "f_cascode"),
    ("RL", "f_load"),
    ("follower (M5)", None),
    ("sink (M6)", None),
    ("Rb", None),
    ("Rfeed", "f_rfeed"),
    ("the rest", None),
)
BUFFER_GROUPS = ("follower (M5)", "sink (M6)", "Rb")
MODEL_TERMS = ("f_drain", "f_lg_loss", "f_ls_loss", "f_series", "f_cascode", "f_load", "f_follower", "f_rfeed")
SPLIT_SUM_TOLERANCE = 2e-3

# induced gate noise of the model
DELTA_OVER_GAMMA = 2.0
CORRELATION = 0.55

FIGURE_SIZE_IN = (6.0, 4.0)
FIGURE_DPI = 100


class DatasheetError(Exception):
    """A record the datasheet needs is missing, garbled or incomplete."""


# Records

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    return path.read_text()


def finite(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is not finite")
    return value


def first_command(text, path):
    """The first command quoted in backticks in the record's opening paragraph."""
    head = text.split("\n|", 1)[0].split("\n## ", 1)[0]
    found = re.search(r"`([^`]+)`", head)
    if not found:
        raise DatasheetError(f"{path}: the header names no command")
    return found.group(1)


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass
class SignoffRecord:
    path: str
    command: str
    values: list = field(default_factory=list)

    def of(self, row):
        found = [value for value in self.values if value.row == row]
        if not found:
            raise DatasheetError(f"{self.path}: no values of row {row}")
        return found


def read_signoff_record(path, name=None):
    """The csv block under "## Every value" of a sign-off record.

    name is how the document cites the record, by default its path.
    """
    text = read_text(path)
    lines = text.splitlines()
    try:
        start = lines.index("## Every value")
    except ValueError:
        raise DatasheetError(f"{path}: no section '## Every value'") from None
    fences = [index for index in range(start + 1, len(lines)) if lines[index].strip() == "```"]
    if len(fences) < 2:
        raise DatasheetError(f"{path}: the values under '## Every value' are not in a ``` block")
    block = "\n".join(lines[fences[0] + 1:fences[1]])

    reader = csv.DictReader(io.StringIO(block))
    if reader.fieldnames is None or tuple(reader.fieldnames) != VALUES_COLUMNS:
        raise DatasheetError(f"{path}: the values block lacks the columns {','.join(VALUES_COLUMNS)}")
    record = SignoffRecord(name or str(path), first_command(text, path))
    for number, entry in enumerate(reader, start=2):
        if None in entry or any(entry[name] is None for name in VALUES_COLUMNS):
            raise DatasheetError(f"{path}: line {number} of the values block has the wrong number of fields")
        if not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{path}: line {number} of the values block has no row or place")
        value = finite(entry["value"], path, f"value of {entry['row']} at {entry['where']}")
        record.values.append(Value(entry["row"], entry["where"], value, entry["unit"]))
    if not record.values:
        raise DatasheetError(f"{path}: the values block is empty")
    return record


def read_spec_rows(root):
    rows = []
    for name in SPEC_FILES:
        path = Path(root) / name
        try:
            config = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: not readable TOML ({error})") from None
        found = config.get("spec", [])
        if not found:
            raise DatasheetError(f"{path}: no [[spec]] rows")
        for row in found:
            if "name" not in row or ("min" not in row and "max" not in row):
                raise DatasheetError(f"{path}: a [[spec]] row lacks its name or limit")
        rows.extend(found)
    return rows


def read_commented(path):
    """The '#' comments of a record as keys, and its other lines split into words."""
    text = read_text(path)
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    body = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not comments or not comments[0].startswith("made by:"):
        raise DatasheetError(f"{path}: the first line does not say what made the file")
    header = {"made by": comments[0].split(":", 1)[1].strip()}
    for comment in comments[1:]:
        key, colon, value = comment.partition(":")
        if colon and " " not in key.strip():
            header[key.strip()] = value.strip()
    return header, body


def read_table_record(path, columns):
    """A whitespace table after '#' comment lines, and the comments as keys.

    The first comment says what made the file. Later comments of the form
    "key: value" are returned by key.
    """
    header, body = read_commented(path)
    if len(body) < 3:
        raise DatasheetError(f"{path}: fewer than two rows under the column names")

    names = body[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, words in enumerate(body[1:], start=2):
        if len(words) != len(names):
            raise DatasheetError(f"{path}: table row {number} has {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            table[name].append(finite(word, path, f"{name} in table row {number}"))
    return header, {name: np.array(values) for name, values in table.items()}


@dataclass
class WakeRecord:
    path: str
    header: dict
    table: dict
    settled: dict
    settling: dict

    def wake_time(self, name):
        """When the last of the gain, out's DC level and the supply current has settled in a range."""
        return max(self.settling[f"{quantity}_{name}_{unit}"] for quantity, unit in WAKE_QUANTITIES)


def read_wake_record(path, name=None):
    """A wake-up record: a row for each tone window, then the settled row and the settling row."""
    header, body = read_commented(path)
    if not body or tuple(body[0]) != WAKE_COLUMNS:
        raise DatasheetError(f"{path}: the columns are not {' '.join(WAKE_COLUMNS)}")

    windows, labelled = [], {}
    for number, words in enumerate(body[1:], start=2):
        if len(words) != len(WAKE_COLUMNS):
            raise DatasheetError(f"{path}: table row {number} has {len(words)} values under {len(WAKE_COLUMNS)} names")
        if words[0] in ("settled", "settling_ns"):
            if words[0] in labelled:
                raise DatasheetError(f"{path}: two {words[0]} rows")
            labelled[words[0]] = {column: finite(word, path, f"{column} of the {words[0]} row")
                                  for column, word in zip(WAKE_COLUMNS[1:], words[1:])}
        else:
            windows.append([finite(word, path, f"{column} in table row {number}")
                            for column, word in zip(WAKE_COLUMNS, words)])
    for label in ("settled", "settling_ns"):
        if label not in labelled:
            raise DatasheetError(f"{path}: no {label} row")
    if len(windows) < 2:
        raise DatasheetError(f"{path}: fewer than two tone windows")
    table = {column: np.array(values) for column, values in zip(WAKE_COLUMNS, zip(*windows))}
    if np.any(np.diff(table["time_ns"]) <= 0):
        raise DatasheetError(f"{path}: the windows are not in time order")
    for column, value in labelled["settling_ns"].items():
        if not np.any(np.isclose(table["time_ns"], value, rtol=0, atol=0.05)):
            raise DatasheetError(f"{path}: the settling time of {column}, {value:g} ns, is not a window's time")
    return WakeRecord(name or str(path), header, table, labelled["settled"], labelled["settling_ns"])


def read_mismatch_record(path):
    """Mean, sigma, least, greatest and mean plus three sigma of each spread figure."""
    text = read_text(path)
    counts = {row: int(count) for count, row in re.findall(r"^(\d+) samples of (\w+)$", text, re.MULTILINE)}
    figures = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 6 or cells[0] == "Figure" or cells[1].startswith("---"):
            continue
        values = [finite(cell, path, f"{cells[0]}") for cell in cells[1:]]
        figures[cells[0]] = dict(zip(("mean", "sigma", "least", "greatest", "mean_3sigma"), values))
    for row, names in MISMATCH_FIGURES.items():
        if row not in counts:
            raise DatasheetError(f"{path}: no spread of row {row}")
        for name in names:
            if name not in figures:
                raise DatasheetError(f"{path}: no figure '{name}'")
    view = re.search(r"\bon the (schematic|extracted macro|extracted leaves)\b", text.split("\n|", 1)[0])
    if not view:
        raise DatasheetError(f"{path}: the header names no view")
    return first_command(text, path), view.group(1), counts, figures


def read_noise_split(path):
    """Share of F - 1 of each device group, the total and the noise figure."""
    header, body = read_commented(path)
    shares, total, nf = {}, None, None
    for words in body:
        line = " ".join(words)
        if words[:1] == ["group"]:
            continue
        if len(words) == 3 and words[1] == "=":
            if words[0] == "nf_db":
                nf = finite(words[2], path, "nf_db")
            continue
        if len(words) < 4:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        name = " ".join(words[:-3])
        share = finite(words[-1], path, f"share of {name}")
        if name == "total (F - 1)":
            total = share
        else:
            shares[name] = share
    missing = [name for name, _ in NOISE_GROUPS if name not in shares]
    if missing:
        raise DatasheetError(f"{path}: no group {', '.join(missing)}")
    if total is None or nf is None:
        raise DatasheetError(f"{path}: no total or no nf_db")
    if abs(sum(shares.values()) - total) > SPLIT_SUM_TOLERANCE:
        raise DatasheetError(f"{path}: the shares add up to {sum(shares.values()):.4f}, not the total {total:.4f}")
    if abs(10 * math.log10(1 + total) - nf) > 0.01:
        raise DatasheetError(f"{path}: the total {total:.4f} is not the noise figure {nf:.3f} dB")
    return header, shares, total, nf


# Worst and typical

def margin(value, row):
    """How far a value lies inside the row's limits; negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row.get('name')} has no limit")
    return min(margins)


def worst(values, row, judged=lambda value: value):
    """The value with the least margin to the row's limits, and where it was taken."""
    if not values:
        raise DatasheetError(f"no values of row {row['name']}")
    return min(values, key=lambda value: margin(judged(value.value), row))


def nominal_tt(where):
    """tt itself, or tt with the bench's parameters (tt iref_on=0 lowgain=1), never a mismatch sample."""
    words = where.split()
    return bool(words) and words[0] == "tt" and all("=" in word for word in words[1:])


def typical(values, row, judged=lambda value: value):
    """The worst value at the nominal tt corner, or the mean of each mismatch sample's worst."""
    at_tt = [value for value in values if nominal_tt(value.where)]
    if at_tt:
        return worst(at_tt, row, judged).value, "tt"
    samples = {}
    for value in values:
        if value.where.startswith("tt sample "):
            samples.setdefault(value.where, []).append(value)
    if len(samples) >= 2:
        per_sample = [worst(group, row, judged).value for group in samples.values()]
        return statistics.fmean(per_sample), f"mean of {len(samples)} samples"
    raise DatasheetError(f"row {row['name']} has no value at tt")


# Model records

def model_module():
    try:
        return importlib.import_module("lichen.model")
    except ImportError as error:
        raise DatasheetError(f"lichen.model cannot be imported ({error}), so the model rows cannot be built") from None


def read_model_records(root):
    """The model's fit at each corner, through lichen.model, with the gate-noise figures."""
    missing = [MODEL_RECORD.format(corner=corner) for corner in MODEL_CORNERS
               if not (Path(root) / MODEL_RECORD.format(corner=corner)).is_file()]
    if missing:
        raise DatasheetError(f"no model record {', '.join(missing)} (made by make model)")
    model = model_module()

    corners = {}
    for corner in MODEL_CORNERS:
        path = Path(root) / MODEL_RECORD.format(corner=corner)
        try:
            fit = model.read_fit(corner, runs=str(Path(root) / "runs"))
            chi = float(model.gate_noise_chi(fit, delta_over_gamma=DELTA_OVER_GAMMA))
            with_gate = float(model.noise_figure_db(fit, chi=chi, correlation=CORRELATION))
            without_gate = float(model.noise_figure_db(fit))
        except model.FitError as error:
            raise DatasheetError(f"{path}: {error}") from None
        figures = {"chi": chi, "nf_gate_db": with_gate, "nf_no_gate_db": without_gate}
        for key in ("lg_h", "ls_h", "rseries_ohm"):
            if key not in fit:
                raise DatasheetError(f"{path}: no {key}")
            figures[key] = finite(fit[key], path, key)
        for key in ("nf_model_db", "nf_spice_db", "nf_error_db") + MODEL_TERMS:
            if key not in fit:
                raise DatasheetError(f"{path}: no {key}")
            figures[key] = finite(fit[key], path, key)
        for key, value in figures.items():
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {key} is not finite")
        view = fit.get("view")
        if view not in ("schematic", "extracted"):
            raise DatasheetError(f"{path}: view is {view!r}, not schematic or extracted")
        figures["view"] = view
        figures["made_by"] = model_made_by(path)
        corners[corner] = figures

    views = {figures["view"] for figures in corners.values()}
    if len(views) != 1:
        raise DatasheetError(f"the model records mix views ({', '.join(sorted(views))})")
    return corners


def model_made_by(path):
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0][1:].strip():
        raise DatasheetError(f"{path}: the first line does not say what made the file")
    return lines[0][1:].strip().removeprefix("made by:").strip()


# Everything the datasheet shows

def gather(root):
    root = Path(root)
    data = {
        "rows": read_spec_rows(root),
        "schematic": read_signoff_record(root / SCHEMATIC_RECORD, SCHEMATIC_RECORD),
        "extracted": read_signoff_record(root / EXTRACTED_RECORD, EXTRACTED_RECORD),
        "mismatch": read_mismatch_record(root / MISMATCH_RECORD),
        "curves": {},
        "model": read_model_records(root),
    }
    for corner in CURVE_CORNERS:
        path = root / CURVE_RECORD.format(corner=corner)
        header, table = read_table_record(path, CURVE_COLUMNS)
        check_header(path, header, "extracted", corner)
        data["curves"][corner] = (CURVE_RECORD.format(corner=corner), header, table)
    path = root / RANGE_RECORD
    header, table = read_table_record(path, RANGE_COLUMNS)
    check_header(path, header, "extracted", "tt")
    data["range"] = (RANGE_RECORD, header, table)
    data["wakeup"] = {}
    for corner in WAKE_CORNERS:
        name = WAKE_RECORD.format(corner=corner)
        record = read_wake_record(root / name, name)
        check_header(root / name, record.header, "extracted", corner)
        data["wakeup"][corner] = record
    data["noise_split"] = {}
    for corner in NOISE_SPLIT_CORNERS:
        name = NOISE_SPLIT_RECORD.format(corner=corner)
        header, shares, total, nf = read_noise_split(root / name)
        check_header(root / name, header, "extracted", corner)
        data["noise_split"][corner] = (name, header, shares, total, nf)
    path = root / COMPRESSION_RECORD
    header, table = read_table_record(path, COMPRESSION_COLUMNS)
    check_header(path, header, "extracted", "tt")
    if header.get("range") != "low":
        raise DatasheetError(f"{path}: expected the low range, the header gives {header.get('range')!r}")
    data["compression"] = (COMPRESSION_RECORD, header, table)
    for plot in LAYOUT_PLOTS:
        if not (root / plot).is_file():
            raise DatasheetError(f"{root / plot}: no layout plot (made by make plot)")
    return data


def check_header(path, header, view, corner):
    if header.get("view") != view or header.get("corner") != corner:
        raise DatasheetError(f"{path}: expected view {view} and corner {corner}, the header gives "
                             f"{header.get('view')} and {header.get('corner')}")


# Text

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    else:
        text = f"at most {number(row['max'])}{unit}"
    return text + (", stretch" if row.get("stretch") else "")


def row_cells(row, record):
    values = record.of(row["name"])
    if "statistic" in row:
        # A spread row holds both ends of its statistic at its own corners, and no tt value.
        bad = worst(values, row)
        return [f"{', '.join(row.get('corners', []))} only", f"{number(bad.value)} ({bad.where})"]
    value, basis = typical(values, row)
    typical_text = number(value) if basis == "tt" else f"{number(value)} ({basis})"
    bad = worst(values, row)
    return [typical_text, f"{number(bad.value)} ({bad.where})"]


def model_row_cells(row, model):
    values = [Value(MODEL_ROW, corner, figures["nf_error_db"], "dB") for corner, figures in model.items()]
    judged = abs
    tt_value = typical(values, row, judged)[0]
    bad = worst(values, row, judged)
    return [f"{number(tt_value)} (model)", f"{number(bad.value)} ({bad.where}, model)"]


def standby_row(row):
    return row.get("figure", "").split(".", 1)[0] in STANDBY_BENCHES


def spec_table(data, rows):
    model_view = next(iter(data["model"].values()))["view"]
    lines = ["| Row | Figure | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["name"] == MODEL_ROW:
            model_cells = model_row_cells(row, data["model"])
            blank = ["not recorded", "not recorded"]
            cells = blank + model_cells if model_view == "extracted" else model_cells + blank
        else:
            cells = row_cells(row, data["schematic"]) + row_cells(row, data["extracted"])
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def supply_by_range(record):
    values = [value.value for value in record.of("supply_current") if value.where == "tt"]
    if len(values) != 2:
        raise DatasheetError(f"{record.path}: supply_current at tt has {len(values)} values, not one for each range")
    return values


def at_frequency(table, name, ghz=TONE_GHZ):
    """A curve's value at one frequency of its sweep."""
    found = np.nonzero(np.isclose(table["freq_ghz"], ghz, rtol=0, atol=1e-6))[0]
    if found.size != 1:
        raise DatasheetError(f"the sweep has no single point at {ghz:g} GHz")
    return float(table[name][found[0]])


def compression_point(table):
    try:
        return p1db_dbm(table["input_dbm"], table["gain_db"])
    except MeasureError as error:
        raise DatasheetError(f"compression record: {error}") from None


def range_point(table, time_ns):
    """The row of the tone cycle that holds time_ns."""
    index = int(np.argmin(np.abs(table["time_ns"] - time_ns)))
    if abs(table["time_ns"][index] - time_ns) > 1.0:
        raise DatasheetError(f"the range change record has no cycle near {time_ns} ns")
    return table["out_dc_mv"][index], table["gain_db"][index]


def largest_move(table, edge_ns, span_ns=20.0):
    """Largest move of the output DC level within span_ns after an edge, off its level a cycle before."""
    before = table["time_ns"] < edge_ns - 0.5
    after = (table["time_ns"] > edge_ns) & (table["time_ns"] < edge_ns + span_ns)
    if not before.any() or not after.any():
        raise DatasheetError(f"the range change record does not cover {edge_ns} ns")
    level = table["out_dc_mv"][before][-1]
    return float(np.max(np.abs(table["out_dc_mv"][after] - level)))


def common_windows(wakeups):
    times = {tuple(record.table["time_ns"]) for record in wakeups.values()}
    if len(times) != 1:
        raise DatasheetError("the wake-up records have different tone windows")
    return list(times.pop())


def spoken_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def window_text(times_ns):
    """Window times in words, in ns below 1 us and in us from there on."""
    short = [f"{time:g}" for time in times_ns if time < 1000]
    long = [f"{time / 1000:g}" for time in times_ns if time >= 1000]
    parts = ([spoken_list(short) + " ns"] if short else []) + ([spoken_list(long) + " us"] if long else [])
    return " and ".join(parts)


# Plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE_IN, dpi=FIGURE_DPI, sharex=True, squeeze=False)
    return plt, figure, axes[:, 0]


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)


def plot_sweep(path, curves, names, ylabel, title, limit=None):
    plt, figure, (axes,) = new_figure()
    for corner, column, label in names:
        table = curves[corner][2]
        axes.plot(table["freq_ghz"], table[column], label=label)
    axes.axvspan(2.40, 2.48, color="0.9", label="2.40 to 2.48 GHz")
    if limit is not None:
        axes.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {number(limit)}")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(plt, figure, path)


def plot_range(path, table):
    plt, figure, (top, bottom) = new_figure(2)
    top.plot(table["time_ns"], table["out_dc_mv"])
    bottom.plot(table["time_ns"], table["gain_db"])
    for edge in RANGE_EDGES_S:
        for axes in (top, bottom):
            axes.axvline(edge * 1e9, color="0.6", linestyle=":")
    top.set_ylabel("Output DC (mV)")
    bottom.set_ylabel("Gain (dB)")
    bottom.set_xlabel("Time (ns)")
    top.set_title("Range change, extracted macro, tt")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_wakeup(path, wakeups):
    plt, figure, (current, level, gain) = new_figure(3)
    styles = {"high": "-", "low": "--"}
    for corner, record in wakeups.items():
        color = None
        for name in WAKE_RANGES:
            table = record.table
            time_us = table["time_ns"] / 1000
            label = f"{corner}, {name} range"
            line, = current.plot(time_us, table[f"idd_{name}_ma"], styles[name], marker=".", color=color,
                                 label=label)
            color = line.get_color()
            level.plot(time_us, table[f"out_{name}_mv"], styles[name], marker=".", color=color)
            gain.plot(time_us, table[f"gain_{name}_db"], styles[name], marker=".", color=color)
    gain.set_ylim(bottom=WAKE_GAIN_FLOOR_DB)
    current.set_ylabel("Supply (mA)")
    level.set_ylabel("Out DC (mV)")
    gain.set_ylabel("Gain (dB)")
    gain.set_xlabel("Time after enable rises (us)")
    current.set_title("Wake-up, extracted macro")
    current.legend(fontsize=7, ncol=2)
    for axes in (current, level, gain):
        axes.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_model_corners(path, model):
    view = next(iter(model.values()))["view"]
    plt, figure, (axes,) = new_figure()
    positions = np.arange(len(model))
    axes.plot(positions, [figures["nf_spice_db"] for figures in model.values()], "o", label="transistors (.noise)")
    axes.plot(positions, [figures["nf_model_db"] for figures in model.values()], "s", label="model")
    axes.plot(positions, [figures["nf_gate_db"] for figures in model.values()], "^",
              label="model with induced gate noise")
    axes.set_xticks(positions, list(model))
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title(f"Noise figure at 2.45 GHz, high range, model, {view} layout")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(plt, figure, path)


# Document

def spec_limit(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"no [[spec]] row {name}")


def render(data, doc):
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    curves = data["curves"]
    tt_path, tt_header = curves["tt"][0], curves["tt"][1]
    ss_path, ss_header = curves["ss"][0], curves["ss"][1]
    range_path, range_header, range_table = data["range"]
    schematic, extracted = data["schematic"], data["extracted"]
    mismatch_command, mismatch_view, mismatch_counts, spread = data["mismatch"]
    model = data["model"]
    model_view = next(iter(model.values()))["view"]
    model_made = sorted({figures["made_by"] for figures in model.values()})
    wakeups = data["wakeup"]
    limits = {quantity: spec_limit(data["rows"], row)["max"] for quantity, row in WAKE_ROWS.items()}
    windows = common_windows(wakeups)

    nf_worst = worst(extracted.of("nf"), spec_limit(data["rows"], "nf"))
    supply_schematic = supply_by_range(schematic)
    supply_extracted = supply_by_range(extracted)
    to_low, to_high = (edge * 1e9 for edge in RANGE_EDGES_S)
    points = [
        ("High range, 1 ns before the change to the low range", to_low - 1),
        ("Low range, 20 ns after the change", to_low + 20),
        ("Low range, 1 ns before the change back", to_high - 1),
        ("High range, 20 ns after the change back", to_high + 20),
    ]

    text = []
    add = text.append
    add("# Lichen-RX datasheet")
    add("")
    add("This file is generated by `make datasheet` from `python -m lichen.datasheet` and must not be edited. "
        "It is built from the records in `runs/` alone, and no simulation is run to make it.")
    add("")
    add("Lichen-RX is a 2.45 GHz low-noise amplifier IP for SKY130. It is an inductively degenerated cascode "
        "stage with a poly load, followed by a source follower that drives a 100 fF mixer gate. "
        f"The gate coil Lg ({model['tt']['lg_h'] * 1e9:.2g} nH) and the degeneration coil Ls "
        f"({model['tt']['ls_h'] * 1e9:.2g} nH) are off-core, each with a Q of 10. "
        f"M1's gate and source resistance, {model['tt']['rseries_ohm']:.2f} ohm from the drawn geometry, "
        "is carried in every bench as a resistor in series with Lg, because the kit's MOS models have no "
        "gate resistance and the extraction is capacitance only. "
        "The lowgain pin selects a high-gain or a low-gain range, and the input match holds in both.")
    add("")
    add("Every figure below is marked as coming from the schematic, from the extracted macro (the lichen_rx "
        "layout that places lna_core and lna_buffer, extracted with its wiring capacitance) or from the noise model, "
        "and it names the record and the command that made it.")
    add("")

    add("## Pins")
    add("")
    add("| Pin | Use |")
    add("|---|---|")
    add("| rfin | RF input, after the off-core gate coil Lg |")
    add("| deg | source of the input device, to the off-core degeneration coil Ls, whose other end is on the IP's own vss. "
        f"The figures take {model['tt']['ls_h'] * 1e9:.2g} nH for the whole loop from deg back to vss, "
        "so keep bond wires out of that loop |")
    add("| out | output to the mixer gate (100 fF) |")
    add("| lowgain | 0 selects the high-gain range, vdd the low-gain range |")
    add("| enable | vdd runs the amplifier, 0 is standby |")
    add("| iref | 200 uA reference current into the IP from the supply, which may be left on or off in standby. "
        "The radio's reference draws about as much again on its own diode side, outside the IP's supply |")
    add("| vdd, vss | supply, 1.62 to 1.98 V. Every figure assumes a supply that is ideal at 2.45 GHz. "
        "The IP holds no decoupling between vdd and vss, so decouple them on the die beside the macro. "
        "On bond wires without that decoupling, the match fails, and at ss so do the gain step and the noise figure |")
    add("")

    add("## Specification")
    add("")
    add(f"The schematic columns are from `{schematic.path}` (`{schematic.command}`), and the extracted columns "
        f"from `{extracted.path}` (`{extracted.command}`). The worst value is the one nearest a limit, and the "
        "place where it was taken is given beside it as the corner, the range (lowgain) or the mismatch sample. "
        "The typical value is the worst at tt over both ranges where a row covers both, and the mean of the "
        "samples for a mismatch row.")
    add("")
    add(f"Row {MODEL_ROW} is the model's noise figure less the transistors' (.noise), without induced gate noise, "
        f"from the model records `runs/model_<corner>.txt` ({'; '.join(model_made)}). The model was fitted to block runs "
        f"of the {model_view} leaves with the macro's wiring between them, and its worst is the largest error either way. "
        "Rows vcas_dip, gate_switch and stack_headroom come from block benches that run on the block "
        "schematics in both columns. The standby and wake-up rows are given under Standby.")
    add("")
    add(spec_table(data, [row for row in data["rows"] if not standby_row(row)]))
    add("")

    add("## Supply current")
    add("")
    add("The supply bench takes the high range first, then the low range 1.5 us after the pin moves. "
        f"The mismatch spread is over {mismatch_counts['supply_current_mismatch']} samples at tt on the "
        f"{mismatch_view}, from `{MISMATCH_RECORD}` (`{mismatch_command}`).")
    add("")
    add("| Range | Schematic, tt (mA) | Extracted, tt (mA) | Mismatch mean (mA) | Mismatch sigma (mA) | Mean + 3 sigma (mA) |")
    add("|---|---|---|---|---|---|")
    for index, (name, figure) in enumerate((("High", "Supply current, high range (mA)"),
                                            ("Low", "Supply current, low range (mA)"))):
        figures = spread[figure]
        add(f"| {name} | {supply_schematic[index]:.2f} | {supply_extracted[index]:.2f} | {figures['mean']:.2f} "
            f"| {figures['sigma']:.3f} | {figures['mean_3sigma']:.2f} |")
    add("")
    add(f"The gain and the gain step spread as follows over the same samples ({mismatch_view}, `{mismatch_command}`).")
    add("")
    add("| Figure | Samples | Mean | Sigma | Least | Greatest |")
    add("|---|---|---|---|---|---|")
    for row, name in (("gain_mismatch", "Gain, high range (dB)"), ("gain_step_mismatch", "Gain step (dB)")):
        figures = spread[name]
        add(f"| {name} | {mismatch_counts[row]} | {figures['mean']:.2f} | {figures['sigma']:.3f} "
            f"| {figures['least']:.2f} | {figures['greatest']:.2f} |")
    add("")
    nf_spread = spread["Noise figure at ss, high range (dB)"]
    add(f"Over {mismatch_counts['nf_db']} samples at ss on the same view and from the same record, the noise figure "
        f"at 2.45 GHz has a mean of {nf_spread['mean']:.2f} dB and a sigma of {nf_spread['sigma']:.3f} dB, "
        f"from {nf_spread['least']:.2f} to {nf_spread['greatest']:.2f} dB, so its mean plus three sigma is "
        f"{nf_spread['mean_3sigma']:.2f} dB.")
    add("")

    add("## Match and gain")
    add("")
    add("You can use either range over the whole 2.40 to 2.48 GHz band. The curves are from the extracted macro at tt.")
    add("")
    add("![S11 against frequency](datasheet_s11.png)")
    add("")
    add(f"S11 in both ranges, extracted macro, tt, from `{tt_path}` ({tt_header['made by']}).")
    add("")
    add("![Gain against frequency](datasheet_gain.png)")
    add("")
    add(f"Voltage gain from the port to out in both ranges, extracted macro, tt, from `{tt_path}` "
        f"({tt_header['made by']}).")
    add("")

    add("## Noise figure")
    add("")
    add("The noise figure is that of the high range with a noiseless 50 ohm source, F = 1 + S_in / (4 k 290 K 50 ohm), "
        f"where S_in is the input-referred noise of the amplifier. Over the corners the noise figure at 2.45 GHz "
        f"is worst at {nf_worst.where} ({nf_worst.value:.2f} dB on the extracted macro).")
    add("")
    add("![Noise figure against frequency](datasheet_nf.png)")
    add("")
    add(f"Noise figure in the high range, extracted macro, at tt from `{tt_path}` ({tt_header['made by']}) "
        f"and at ss from `{ss_path}` ({ss_header['made by']}).")
    add("")
    add("![Noise figure over the corners](datasheet_nf_corners.png)")
    add("")
    add(f"Noise figure at 2.45 GHz over the corners, from the model with and without induced gate noise and from "
        f"the transistors' .noise on the {model_view} macro, from `runs/model_<corner>.txt` ({'; '.join(model_made)}).")
    add("")
    add("The kit's transistor models have no induced gate noise, so .noise leaves it out. "
        f"The model adds it with delta = {DELTA_OVER_GAMMA:g} gamma and |c| = {CORRELATION:g}, "
        "and the table gives both figures. You should allow for the difference in your receiver budget.")
    add("")
    add(f"| Corner | Transistors, .noise (dB) | Model, no gate noise (dB) | chi | Model, with gate noise (dB) |")
    add("|---|---|---|---|---|")
    for corner, figures in model.items():
        add(f"| {corner} | {figures['nf_spice_db']:.2f} | {figures['nf_no_gate_db']:.2f} | {figures['chi']:.3f} "
            f"| {figures['nf_gate_db']:.2f} |")
    add("")

    add("### Noise budget")
    add("")
    add("The table gives each source's share of F - 1 at 2.45 GHz in the high range, from ngspice's noise "
        "contributions of each device on the extracted macro, grouped by the device's nets, beside the model's "
        "term for it. The model has one term for the whole buffer (follower, sink and Rb), so that term stands "
        "beside their sum. The model's terms carry no induced gate noise.")
    add("")
    splits = data["noise_split"]
    add("| Source | " + " | ".join(f"{corner}, split | {corner}, model" for corner in NOISE_SPLIT_CORNERS) + " |")
    add("|---|" + "---|---|" * len(NOISE_SPLIT_CORNERS))

    def budget_line(name, split_of, model_of):
        cells = []
        for corner in NOISE_SPLIT_CORNERS:
            term = model_of(model[corner])
            cells += [f"{split_of(splits[corner][2]):.3f}", "" if term is None else f"{term:.3f}"]
        add(f"| {name} | " + " | ".join(cells) + " |")

    for name, key in NOISE_GROUPS:
        budget_line(name, lambda shares, name=name: shares[name],
                    lambda figures, key=key: None if key is None else figures[key])
        if name == BUFFER_GROUPS[-1]:
            budget_line("buffer, the three above", lambda shares: sum(shares[group] for group in BUFFER_GROUPS),
                        lambda figures: figures["f_follower"])
    budget_line("total, F - 1", lambda shares: sum(shares.values()),
                lambda figures: sum(figures[key] for key in MODEL_TERMS))
    add("| noise figure (dB) | " + " | ".join(f"{splits[corner][4]:.2f} | {model[corner]['nf_model_db']:.2f}"
                                            for corner in NOISE_SPLIT_CORNERS) + " |")
    add("")
    add("The split is from " + " and ".join(f"`{splits[corner][0]}` ({splits[corner][1]['made by']})"
                                           for corner in NOISE_SPLIT_CORNERS)
        + f", and the model's terms from `runs/model_<corner>.txt` ({'; '.join(model_made)}).")
    add("")

    add("## Low-gain range")
    add("")
    compression_path, compression_header, compression_table = data["compression"]
    tt_table = curves["tt"][2]
    p1db_high = [value for value in extracted.of("p1db") if nominal_tt(value.where)]
    if not p1db_high:
        raise DatasheetError(f"{extracted.path}: no p1db value at tt")
    add("The low-gain range keeps the input match and takes less gain, so it compresses at a higher input level. "
        "You should select it when the wanted signal is strong enough that the noise figure below is not a limit.")
    add("")
    add("| Figure at 2.45 GHz, tt | High range | Low range |")
    add("|---|---|---|")
    add(f"| Gain from the port (dB) | {at_frequency(tt_table, 'gain_high_db'):.2f} | "
        f"{at_frequency(tt_table, 'gain_low_db'):.2f} |")
    add(f"| Noise figure (dB) | {at_frequency(tt_table, 'nf_high_db'):.2f} | {at_frequency(tt_table, 'nf_low_db'):.2f} |")
    add(f"| Input 1 dB compression point (dBm) | {p1db_high[0].value:.1f} | {compression_point(compression_table):.1f} |")
    add("")
    add(f"The gains and noise figures are from `{tt_path}` ({tt_header['made by']}). The high range's compression "
        f"point is row p1db of `{extracted.path}` (`{extracted.command}`), and the low range's is from "
        f"`{compression_path}` ({compression_header['made by']}). All are on the extracted macro.")
    add("")

    add("## Range change")
    add("")
    add(f"You can move the lowgain pin while a signal is present. Rows range_settling_out and range_settling_gain "
        f"of the specification hold the output DC level and the gain 20 ns after a change. In the run below a "
        f"-40 dBm tone at 2.45 GHz is applied, and the pin moves to the low range at {to_low:g} ns and back at "
        f"{to_high:g} ns. Note that the output DC level moves by up to {largest_move(range_table, to_low):.0f} mV "
        f"within 20 ns of the change to the low range and by up to {largest_move(range_table, to_high):.0f} mV "
        f"after the change back, before it settles.")
    add("")
    add("![Output DC and gain through a range change](datasheet_range_change.png)")
    add("")
    add(f"Output DC level and gain for each tone cycle, extracted macro, tt, from `{range_path}` "
        f"({range_header['made by']}).")
    add("")
    add("| Time | Output DC (mV) | Gain (dB) |")
    add("|---|---|---|")
    for name, time_ns in points:
        dc, gain = range_point(range_table, time_ns)
        add(f"| {name} | {dc:.1f} | {gain:.2f} |")
    add("")

    add("## Standby")
    add("")
    add("When enable is low the IP is in standby and draws only leakage. iref and M1's gate are pulled to vss, "
        "the pfet mirror's gate to vdd, and vsink and the follower's gate to vss, while vcas is held near vdd. "
        "You can leave the reference on or turn it off in standby, and the lowgain pin keeps working. "
        f"The rows below are from `{schematic.path}` (`{schematic.command}`) and `{extracted.path}` "
        f"(`{extracted.command}`), and their typical and worst values are taken as in the specification.")
    add("")
    add(spec_table(data, [row for row in data["rows"] if standby_row(row)]))
    add("")
    add("### Wake-up")
    add("")
    add("The bias loop starts when enable rises, and the amplifier is ready once the supply current, the output DC "
        "level and the gain have settled. The wake-up rows hold them 3 us after the edge. In the runs below the "
        "reference rises with enable, and a -40 dBm tone at 2.45 GHz is measured over 4 ns at "
        f"{window_text(windows)} after the edge, having started 10 ns before each window. A figure has settled at "
        f"the first window from which it stays within {number(limits['gain'])} dB, {number(limits['out'])} mV or "
        f"{number(limits['idd'])} % of its level in a run with enable high throughout, so it settled after the "
        "window before. The wake-up time is the latest of the three, and you should allow it after enable rises "
        "before you rely on the gain.")
    add("")
    add("| Corner | Range | Gain settled (ns) | Output DC settled (ns) | Supply current settled (ns) | Wake-up time (us) |")
    add("|---|---|---|---|---|---|")
    for corner, record in wakeups.items():
        for name in WAKE_RANGES:
            times = [record.settling[f"{quantity}_{name}_{unit}"] for quantity, unit in WAKE_QUANTITIES]
            add(f"| {corner} | {name} | " + " | ".join(f"{time:g}" for time in times)
                + f" | {record.wake_time(name) / 1000:g} |")
    add("")
    add("![Supply current, output DC level and gain through a wake-up](datasheet_wakeup.png)")
    add("")
    add("Supply current, output DC level and gain in each tone window after enable rises, extracted macro, "
        + " and ".join(f"at {corner} from `{record.path}` ({record.header['made by']})"
                       for corner, record in wakeups.items())
        + f". Gains below {WAKE_GAIN_FLOOR_DB:g} dB, while the stage is still off, are left off the scale.")
    add("")

    add("## System simulation")
    add("")
    add("`make touchstone` writes Touchstone files of the extracted macro at tt and ss in both ranges, from 0.1 "
        "to 10 GHz, into `build/touchstone/`. The three-port file holds the bare macro (rfin, deg and out against "
        "vss, 50 ohm reference) with its bias through bench bias tees and no coils, Rseries or load, so you close "
        "port 2 with your degeneration coil and add the gate coil and M1's gate and source resistance "
        f"({model['tt']['rseries_ohm']:.2f} ohm) at rfin. The two-port file holds the whole amplifier as the benches "
        "see it, with the coils, Rseries and the 100 fF mixer gate inside. Each file's header says what it holds.")
    add("")

    add("## Layout")
    add("")
    add("![Layout of lichen_rx](lichen_rx_layout.png)")
    add("")
    add("The lichen_rx macro, with the core lna_core on the left and the buffer lna_buffer at the bottom right, "
        "from `make plot`. Its LEF abstract comes from `make layout`, and its size, its pins and the "
        "capacitance of its wires are given in `doc/layout_notes.rst`, from "
        "`signoff run signoff/lichen_rx_macro.toml`.")
    add("")
    add("![Layout of lna_core](lna_core_layout.png) ![Layout of lna_buffer](lna_buffer_layout.png)")
    add("")
    add("The drawn core lna_core and the drawn buffer lna_buffer, from `make plot`.")
    add("")

    # plots, once the text has been built from every record
    plot_sweep(doc / "datasheet_s11.png", curves,
               [("tt", "s11_high_db", "high range"), ("tt", "s11_low_db", "low range")],
               "S11 (dB)", "S11, extracted macro, tt", spec_limit(data["rows"], "s11")["max"])
    plot_sweep(doc / "datasheet_gain.png", curves,
               [("tt", "gain_high_db", "high range"), ("tt", "gain_low_db", "low range")],
               "Gain, port to out (dB)", "Gain, extracted macro, tt")
    plot_sweep(doc / "datasheet_nf.png", curves,
               [("tt", "nf_high_db", "tt"), ("ss", "nf_high_db", "ss")],
               "Noise figure (dB)", "Noise figure, high range, extracted macro")
    plot_range(doc / "datasheet_range_change.png", range_table)
    plot_model_corners(doc / "datasheet_nf_corners.png", model)
    plot_wakeup(doc / "datasheet_wakeup.png", wakeups)

    (doc / "datasheet.md").write_text("\n".join(text))


def build(root=".", doc=None):
    root = Path(root)
    data = gather(root)
    render(data, Path(doc) if doc else root / "doc")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("usage: python -m lichen.datasheet [ROOT [DOC_DIR]]", file=sys.stderr)
        return 2
    root = Path(argv[0]) if argv else Path(".")
    doc = Path(argv[1]) if len(argv) > 1 else root / "doc"
    try:
        print(f"reading the records in {root / 'runs'}")
        data = gather(root)
        print(f"writing {doc / 'datasheet.md'} and its plots")
        render(data, doc)
    except DatasheetError as error:
        print(f"datasheet error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
