# Cascode gate resistance study

import argparse
import math
import re
import sys
from pathlib import Path

POLY_SHEET = 48.2
POLY_CONTACT = 152.0
GATE_LENGTH = 0.15

CORNERS = ("ss_cold", "ff")
STEP_LIMIT_DB = 0.3
K_LIMIT_DB = 0.3
K_FLOOR = 1.5

# cascode, its block file, and the gate node that the poly goes behind
CASCODES = (
    ("XM2", "design/lna_stage.spice", "vcas"),
    ("XM2B", "design/lna_steer.spice", "m2bgate"),
    ("XM3", "design/lna_steer.spice", "m3gate"),
)


class StudyError(Exception):
    """A block file or a run log that the study cannot use."""


def finger_resistance(finger_width, length=GATE_LENGTH):
    """R_sh W/(3 L) plus one contact, a finger contacted at one end."""
    return POLY_SHEET * finger_width / (3 * length) + POLY_CONTACT


def instance_line(text, name, path):
    found = re.findall(rf"^{name} .*$", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} lines for {name}, not one")
    return found[0]


def gate_resistance(line, name):
    """Poly of all fingers in parallel, from the instance's w and nf."""
    sizes = dict(re.findall(r"\b(w|nf)=([\d.]+)", line))
    if set(sizes) != {"w", "nf"}:
        raise StudyError(f"{name}: no w and nf in {line!r}")
    fingers = int(sizes["nf"])
    return finger_resistance(float(sizes["w"]) / fingers) / fingers, fingers


def apply(copy):
    """Put each cascode's gate poly in series with its gate in the copy's block files."""
    added = {}
    for name, block, gate in CASCODES:
        path = Path(copy) / block
        text = path.read_text()
        line = instance_line(text, name, path)
        resistance, fingers = gate_resistance(line, name)

        # move the gate terminal (second node) behind the resistor
        nodes = line.split()
        if nodes[2] != gate:
            raise StudyError(f"{path}: {name}'s gate is {nodes[2]}, not {gate}")
        poly = f"{name.lower()}_poly"
        nodes[2] = poly
        resistor = f"RPOLY{name[1:]} {gate} {poly} {resistance:.1f}"
        text = text.replace(line, f"{resistor}\n{' '.join(nodes)}")
        path.write_text(text)
        added[name] = (fingers, resistance)
        print(f"{block}: {resistor} ({fingers} fingers)")
    return added


# Run logs

def bench_figures(log):
    """Figures of each bench line, keyed by bench, corner and range."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(ac|sp|steer_split) (\w+)( lowgain=([\d.]+))?: (.*)$", line)
        if not match or "mismatch" in line.split(":")[0]:
            continue
        bench, corner, lowgain = match.group(1), match.group(2), match.group(4)
        figures = {}
        for pair in match.group(5).split(", "):
            key, equals, value = pair.partition("=")
            if not equals:
                raise StudyError(f"{log}: unparsed figure {pair!r}")
            try:
                figures[key] = float(value)
            except ValueError:
                raise StudyError(f"{log}: {key} is not a number: {value!r}") from None
        found[(bench, corner, None if lowgain is None else int(float(lowgain)))] = figures
    return found


def figure(found, log, bench, corner, key, lowgain=None):
    value = found.get((bench, corner, lowgain), {}).get(key)
    if value is None or not math.isfinite(value):
        where = corner if lowgain is None else f"{corner} lowgain={lowgain}"
        raise StudyError(f"{log}: no {bench}.{key} at {where}")
    return value


def compare(before_log, after_log, poly):
    """Rows of the table and the verdict's reasons."""
    before, after = bench_figures(before_log), bench_figures(after_log)
    rows, reasons = [], []
    for corner in CORNERS:
        def pair(bench, key, lowgain=None):
            return (figure(before, before_log, bench, corner, key, lowgain),
                    figure(after, after_log, bench, corner, key, lowgain))

        # gain and its step
        old, new = pair("ac", "gain_high_db")
        rows.append((corner, "Gain, high range, ac (dB)", old, new, f"{new - old:+.3f} dB"))
        old, new = pair("ac", "step_db")
        rows.append((corner, "Gain step, ac (dB)", old, new, f"{new - old:+.3f} dB"))
        if abs(new - old) > STEP_LIMIT_DB:
            reasons.append(f"the gain step moves by {new - old:+.2f} dB at {corner}")
        old, new = pair("steer_split", "step_db")
        rows.append((corner, "Split step, steer_split (dB)", old, new, f"{new - old:+.3f} dB"))

        # gate switches and the poly behind them
        for key, name, label in (("ron_m2b_ohm", "XM2B", "M2B"), ("ron_m3_ohm", "XM3", "M3")):
            old, new = pair("steer_split", key)
            rows.append((corner, f"{label} gate switch (ohm)", old, new, f"{new - old:+.2f} ohm"))
            rows.append((corner, f"{label} switch plus poly (ohm)", old, new + poly[name][1],
                         f"{new + poly[name][1] - old:+.2f} ohm"))

        # stability in each range
        for lowgain in (0, 1):
            old, new = pair("sp", "k_min", lowgain)
            change = 10 * math.log10(new / old)
            rows.append((corner, f"Rollett K, least, lowgain={lowgain}", old, new, f"{change:+.3f} dB"))
            if abs(change) > K_LIMIT_DB:
                reasons.append(f"K moves by {change:+.2f} dB at {corner}, lowgain={lowgain}")
            if new < K_FLOOR:
                reasons.append(f"K falls to {new:.2f} at {corner}, lowgain={lowgain}")
    return rows, reasons


def report(before_log, after_log, poly, command, status):
    rows, reasons = compare(before_log, after_log, poly)
    lines = [
        "# Cascode gate resistance",
        "",
        f"Generated by `make cascode-gates` ({command}), on the schematic at {' and '.join(CORNERS)}, "
        f"with no mismatch samples. The runs exited with status {status}.",
        "",
        "The kit's MOS models carry no gate resistance, so each cascode's gate poly was placed "
        "as a resistor in series with its gate, in a scratch copy of the blocks in build/cascode_gates. "
        f"A finger of width W contacted at one end has {POLY_SHEET} ohm/sq x W/(3 x {GATE_LENGTH}) "
        f"plus a {POLY_CONTACT:g} ohm contact, and a cascode's fingers are in parallel.",
        "",
        "| Cascode | Fingers | A finger (ohm) | Gate poly (ohm) |",
        "|---|---|---|---|",
    ]
    for name, (fingers, resistance) in poly.items():
        lines.append(f"| {name[1:]} | {fingers} | {resistance * fingers:.0f} | {resistance:.1f} |")
    lines += [
        "",
        "| Corner | Figure | Without | With | Change |",
        "|---|---|---|---|---|",
    ]
    for corner, label, old, new, change in rows:
        lines.append(f"| {corner} | {label} | {old:.4g} | {new:.4g} | {change} |")
    lines += [
        "",
        "The steering bench reads each switch's channel from its operating point, so the poly "
        "does not show in its switch figure. The rows of switch plus poly add the estimate, which "
        "is the gate's resistance to vcas's capacitor. K's change is 10 log10 of its ratio, "
        "because K is formed from power terms.",
        "",
        "## Verdict",
        "",
    ]
    if reasons:
        lines.append(f"The cascode fingers must be redrawn. A move of more than {STEP_LIMIT_DB} dB "
                     f"in the step or K, or K under {K_FLOOR}, calls for it, and this run found:")
        lines.append("")
        lines += [f"- {reason}" for reason in reasons]
    else:
        lines.append(f"The cascode fingers can stay as drawn. Neither the step nor K moves by more than "
                     f"{STEP_LIMIT_DB} dB at either corner, and K stays above {K_FLOOR} in both ranges.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lichen.cascode_gates")
    commands = parser.add_subparsers(dest="command", required=True)
    variant = commands.add_parser("apply", help="put the gate poly into a copy's block files")
    variant.add_argument("copy")
    table = commands.add_parser("report", help="write the study from the two run logs")
    table.add_argument("copy")
    table.add_argument("before_log")
    table.add_argument("after_log")
    table.add_argument("--run", required=True, help="the commands that made the logs")
    table.add_argument("--status", required=True, help="their exit status")
    args = parser.parse_args(argv)

    try:
        if args.command == "apply":
            apply(args.copy)
            return 0

        # read the variant back from the copy
        poly = {}
        for name, block, _ in CASCODES:
            path = Path(args.copy) / block
            text = path.read_text()
            if not re.search(rf"^RPOLY{name[1:]} ", text, re.M):
                raise StudyError(f"{path}: no gate poly for {name}, run apply first")
            resistance, fingers = gate_resistance(instance_line(text, name, path), name)
            poly[name] = (fingers, resistance)

        sys.stdout.write(report(args.before_log, args.after_log, poly, args.run, args.status))
    except (StudyError, OSError) as error:
        print(f"cascode gates error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
