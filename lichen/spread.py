# Mismatch spread of a sign-off row

import csv
import math
import statistics
import sys
from collections import defaultdict
from pathlib import Path

from lichen.measure import MeasureError


def read_samples(path, row):
    """Values of one row from signoff's values.csv, grouped by sample.

    A bench that prints its figure once for each range gives each sample
    several values, in the order printed.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such values file")
    samples = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values file (columns row, where, value)")
        for record in reader:
            if record["row"] != row:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unparsed value {record['value']!r} of {row}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: value of {row} at {record['where']} is not finite")
            samples[record["where"]].append(value)
    if not samples:
        raise MeasureError(f"{path}: no values of row {row}")
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1:
        raise MeasureError(f"{path}: samples of {row} hold unequal numbers of values")
    return [samples[where] for where in sorted(samples)]


def read_bench_samples(folder, corner, figure):
    """One figure of a bench's mismatch runs, from each sample's post.log.

    A row judged by a statistic keeps only that statistic in values.csv, so the
    samples are read from the run folders CORNER_sample_N that signoff leaves.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such bench folder")
    prefix = f"{corner}_sample_"
    runs = {}
    for run in folder.iterdir():
        if run.is_dir() and run.name.startswith(prefix) and run.name[len(prefix):].isdigit():
            runs[int(run.name[len(prefix):])] = run
    if not runs:
        raise MeasureError(f"{folder}: no mismatch samples at {corner}")
    values = []
    for number in sorted(runs):
        log = runs[number] / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such post log")
        found = None
        for line in log.read_text().splitlines():
            name, sep, text = line.partition("=")
            if sep and name.strip() == figure:
                try:
                    found = float(text)
                except ValueError:
                    raise MeasureError(f"{log}: unparsed value {text.strip()!r} of {figure}") from None
        if found is None or not math.isfinite(found):
            raise MeasureError(f"{log}: no finite value of {figure}")
        values.append([found])
    return values


def spread(values):
    """Mean, sigma, least, greatest and mean plus three sigma of a list of figures."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("a spread needs two or more values")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values),
            "mean_3sigma": mean + 3 * sigma}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python -m lichen.spread VALUES_CSV ROW [NAME ...]\n"
             "       python -m lichen.spread --bench FOLDER CORNER FIGURE [NAME]")
    bench = argv[:1] == ["--bench"]
    if len(argv) < (4 if bench else 2):
        print(usage, file=sys.stderr)
        return 2
    if bench:
        folder, corner, row, names = argv[1], argv[2], argv[3], argv[4:]
    else:
        path, row, names = argv[0], argv[1], argv[2:]
    try:
        samples = read_bench_samples(folder, corner, row) if bench else read_samples(path, row)
        columns = list(zip(*samples))
        names = names or [f"value {index + 1}" for index in range(len(columns))]
        if len(names) != len(columns):
            raise MeasureError(f"{len(names)} names for {len(columns)} values a sample")
        print(f"{len(samples)} samples of {row}")
        print()
        print("| Figure | Mean | Sigma | Least | Greatest | Mean + 3 sigma |")
        print("|---|---|---|---|---|---|")
        for name, column in zip(names, columns):
            figures = spread(column)
            print(f"| {name} | {figures['mean']:.3f} | {figures['sigma']:.3f} | {figures['least']:.3f} "
                  f"| {figures['greatest']:.3f} | {figures['mean_3sigma']:.3f} |")
    except MeasureError as error:
        print(f"spread error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
