# Lichen-RX noise model

import argparse
import cmath
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15
SOURCE_OHM = 50.0
F0 = 2.45e9
OMEGA0 = 2 * math.pi * F0

# coil Q of the sizing study; fits carry their coils as simulated
COIL_Q = 10.0

CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot", "ss_hot_high")

# fitted figures that every record must hold
FIT_KEYS = (
    "temp_c", "gm_s", "gdo_s", "cin_f", "cp_f", "cb_f", "drain_noise_a2_hz",
    "cascode_gain_re", "cascode_gain_im", "load_conductance_s",
    "cascode_noise_a2_hz", "load_re_ohm", "load_im_ohm", "follower_noise_v2_hz",
    "rfeed_ohm", "lg_h", "lg_ohm", "ls_h", "ls_ohm", "rseries_ohm",
    "rfin_ground_f", "gate_source_f", "gate_drain_f", "gate_ground_f",
)


class FitError(Exception):
    """A fit record that is missing, garbled or incomplete."""


# Input network

def thermal_scale(temp_c):
    """T/290: a resistor at the circuit's temperature against the 290 K source."""
    return (temp_c + KELVIN) / T0


def quality_factor(cin, source_ohm=SOURCE_OHM, omega=OMEGA0):
    """Q = 1/(w0 Rs Cin)."""
    return 1 / (omega * source_ohm * cin)


def drain_coefficient(gm, cin, gamma_gdo, omega=OMEGA0):
    """A = (w0/wT) gamma gdo/gm, with wT = gm/Cin."""
    return omega * cin / gm * gamma_gdo / gm


def drain_shape(q, chi=0.0, correlation=0.0):
    """1 - 2|c| chi_d + chi_d^2 (Q^2 + 1)."""
    return 1 - 2 * correlation * chi + chi**2 * (q**2 + 1)


def gate_noise_chi(fit, delta_over_gamma=2.0):
    """chi_d = (gm/gdo) sqrt(delta/(5 gamma))."""
    return fit["gm_s"] / fit["gdo_s"] * math.sqrt(delta_over_gamma / 5)


def hand_noise_factor(q, a, coil_q=COIL_Q, chi=0.0, correlation=0.0, scale=1.0, series=0.0):
    """F = 1 + T/290 (Q/Qc + (Rg + Rsrc)/Rs + (A/Q)(1 - 2|c| chi_d + chi_d^2 (Q^2 + 1))).

    Q/Qc is the loss of Lg, whose series resistance w0 Lg/Qc is about Q Rs/Qc.
    series is (Rg + Rsrc)/Rs, the input loop's series resistance over the source's.
    """
    return 1 + scale * (q / coil_q + series + a / q * drain_shape(q, chi, correlation))


def optimum_q(a=None, coil_q=None, chi=0.0, correlation=0.0):
    """Q that minimises the hand noise factor.

    Q^2 = A (1 - 2|c| chi_d + chi_d^2) / (1/Qc + A chi_d^2), which is sqrt(A Qc)
    with no gate noise and sqrt((1 - 2|c| chi_d + chi_d^2)/chi_d^2) with no coil loss.
    """
    base = 1 - 2 * correlation * chi + chi**2
    if coil_q is None:
        if chi == 0:
            raise ValueError("with no coil loss and no gate noise the optimum Q is unbounded")
        return math.sqrt(base / chi**2)
    return math.sqrt(a * base / (1 / coil_q + a * chi**2))


# Whole amplifier

def source_impedance(network, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """Zg = Rs + R_Lg + (Rg + Rsrc) + j w Lg + 1/(j w Cb), the gate's path back to the port.

    network holds cb_f, lg_h, lg_ohm, ls_h, ls_ohm and rseries_ohm, as a fit record
    does. The benches carry Rsrc with Rg beside Lg, so it sits in Zg and not in Zs.
    """
    return (source_ohm + network["lg_ohm"] + network["rseries_ohm"]
            + 1j * omega * network["lg_h"] + 1 / (1j * omega * network["cb_f"]))


def degeneration(network, omega=OMEGA0):
    """Zs = R_Ls + j w Ls."""
    return network["ls_ohm"] + 1j * omega * network["ls_h"]


def loop_of(zg, zs, cgs, cp, omega=OMEGA0):
    """(1 + j w Cp Zg)(1 + j w Cgs Zs) + j w Cgs Zg."""
    return (1 + 1j * omega * cp * zg) * (1 + 1j * omega * cgs * zs) + 1j * omega * cgs * zg


def input_loop(network, cin, cp, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """The loop with Cgs = Cin - Cp, as the port's signal sees it.

    Cgs returns the gate's current through Ls, and Cp (the gate's wiring and M1's
    drain feed-through) returns it to ground. With Cp = 0 this is 1 + j w Cin (Zg + Zs).
    """
    zg = source_impedance(network, omega, source_ohm)
    zs = degeneration(network, omega)
    return loop_of(zg, zs, cin - cp, cp, omega)


def drain_loop(fit, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """The loop that refers M1's drain noise, (1 + j w Crfin Zo) L(Zg'), with casc held.

    The port EMF that cancels the drain noise sends no current into the cascode, so
    casc stands still. Cgd then returns the gate's current through the channel and
    Ls as Cgs does, and only the gate's own capacitance to ground acts as Cp. rfin's
    capacitance to ground Crfin loads the port's side of Cb, where the port, Lg and
    Rseries give Zo, so the gate sees Zg' = Zo/(1 + j w Crfin Zo) + 1/(j w Cb).
    """
    outside = (source_ohm + fit["lg_ohm"] + fit["rseries_ohm"] + 1j * omega * fit["lg_h"])
    shunt = 1 + 1j * omega * fit["rfin_ground_f"] * outside
    zg = outside / shunt + 1 / (1j * omega * fit["cb_f"])
    return shunt * loop_of(zg, degeneration(fit, omega), fit["gate_source_f"] + fit["gate_drain_f"],
                           fit["gate_ground_f"], omega)


def transconductance(network, gm, cin, cp, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """Gm = gm / (loop + gm Zs (1 + j w Cp Zg)), port EMF to M1's drain current."""
    zg = source_impedance(network, omega, source_ohm)
    zs = degeneration(network, omega)
    return gm / (input_loop(network, cin, cp, omega, source_ohm)
                 + gm * zs * (1 + 1j * omega * cp * zg))


def drain_term(fit, chi=0.0, correlation=0.0, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """S_id abs(drain loop)^2 / (gm^2 4 k T0 Rs), times the gate-noise shape."""
    q = quality_factor(fit["cin_f"], source_ohm, omega)
    return (fit["drain_noise_a2_hz"] * abs(drain_loop(fit, omega, source_ohm)) ** 2 / fit["gm_s"] ** 2
            / (4 * BOLTZMANN * T0 * source_ohm) * drain_shape(q, chi, correlation))


def rfeed_term(fit, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """(T/290) abs(Zg)^2 / (Rfeed Rs)."""
    return (thermal_scale(fit["temp_c"]) * abs(source_impedance(fit, omega, source_ohm)) ** 2
            / (fit["rfeed_ohm"] * source_ohm))


def terms(fit, chi=0.0, correlation=0.0, omega=OMEGA0, source_ohm=SOURCE_OHM):
    """Excess noise factor of each source, referred to the port.

    Every term is a noise density over 4 k 290 K Rs |gain|^2, so each thermal term
    carries T/290 through its density at the circuit's temperature.
    """
    scale = thermal_scale(fit["temp_c"])
    kt0 = 4 * BOLTZMANN * T0 * source_ohm
    gm, cin, cp = fit["gm_s"], fit["cin_f"], fit["cp_f"]
    stage = transconductance(fit, gm, cin, cp, omega, source_ohm)
    to_load = stage * complex(fit["cascode_gain_re"], fit["cascode_gain_im"])
    load_impedance = complex(fit["load_re_ohm"], fit["load_im_ohm"])

    # input network
    lg_loss = scale * fit["lg_ohm"] / source_ohm
    ls_loss = scale * fit["ls_ohm"] / source_ohm
    series = scale * fit["rseries_ohm"] / source_ohm

    # M1 drain noise, with casc held
    drain = drain_term(fit, chi, correlation, omega, source_ohm)

    # after M1
    load_noise = 4 * BOLTZMANN * (fit["temp_c"] + KELVIN) * fit["load_conductance_s"]
    cascode = fit["cascode_noise_a2_hz"] / abs(to_load) ** 2 / kt0
    load = load_noise / abs(to_load) ** 2 / kt0
    follower = fit["follower_noise_v2_hz"] / abs(to_load * load_impedance) ** 2 / kt0
    rfeed = rfeed_term(fit, omega, source_ohm)

    return {"lg_loss": lg_loss, "ls_loss": ls_loss, "series": series, "drain": drain,
            "cascode": cascode, "load": load, "follower": follower, "rfeed": rfeed}


def noise_factor(fit, chi=0.0, correlation=0.0):
    """F = 1 + the sum of the terms."""
    return 1 + sum(terms(fit, chi, correlation).values())


def noise_figure_db(fit, chi=0.0, correlation=0.0, q=None):
    """Noise figure of the fitted amplifier, or at another Q by the hand equation.

    At another Q, the input device is scaled to that Q at the fitted current
    density, so A and the terms after M1 keep their fitted values.
    """
    if q is None:
        return 10 * math.log10(noise_factor(fit, chi, correlation))
    return 10 * math.log10(noise_factor_at_q(fit, q, chi, correlation))


def noise_factor_at_q(fit, q, chi=0.0, correlation=0.0):
    found = terms(fit)
    a = drain_coefficient(fit["gm_s"], fit["cin_f"], gamma_gdo(fit))
    series = fit["rseries_ohm"] / SOURCE_OHM
    rest = found["ls_loss"] + found["cascode"] + found["load"] + found["follower"] + found["rfeed"]
    return hand_noise_factor(q, a, coil_quality(fit), chi, correlation, thermal_scale(fit["temp_c"]),
                             series) + rest


def coil_quality(fit, omega=OMEGA0):
    """Qc = w0 Lg / R_Lg."""
    return omega * fit["lg_h"] / fit["lg_ohm"]


def gamma_gdo(fit):
    """gamma gdo = S_id / (4 k T)."""
    return fit["drain_noise_a2_hz"] / (4 * BOLTZMANN * (fit["temp_c"] + KELVIN))


# Fit records

def fit_path(corner, runs="runs"):
    return Path(runs) / f"model_{corner}.txt"


def read_fit(corner, runs="runs"):
    if corner not in CORNERS:
        raise FitError(f"unknown corner {corner!r} (one of {', '.join(CORNERS)})")
    path = fit_path(corner, runs)
    if not path.is_file():
        raise FitError(f"{path}: no fit recorded for {corner} (make model)")
    fit = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise FitError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        if name in ("corner", "view"):
            fit[name] = value
            continue
        try:
            fit[name] = float(value)
        except ValueError:
            raise FitError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(fit[name]):
            raise FitError(f"{path}:{number}: {name} is not finite")
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    if fit.get("corner") != corner:
        raise FitError(f"{path}: recorded for corner {fit.get('corner')!r}, not {corner!r}")
    for key in ("gm_s", "gdo_s", "cin_f", "cb_f", "drain_noise_a2_hz", "rfeed_ohm",
                "lg_h", "lg_ohm", "ls_h"):
        if fit[key] <= 0:
            raise FitError(f"{path}: {key} must be positive, not {fit[key]}")
    if fit["gate_source_f"] <= 0:
        raise FitError(f"{path}: gate_source_f must be positive, not {fit['gate_source_f']}")
    for key in ("ls_ohm", "rseries_ohm", "rfin_ground_f", "gate_drain_f", "gate_ground_f"):
        if fit[key] < 0:
            raise FitError(f"{path}: {key} must not be negative, not {fit[key]}")
    if not 0 <= fit["cp_f"] < fit["cin_f"]:
        raise FitError(f"{path}: cp_f must lie from 0 up to cin_f, not {fit['cp_f']}")
    return fit


def worst_corner(figures):
    """Corner with the largest figure, from a dict of corner to figure."""
    if not figures:
        raise FitError("no corners to compare")
    return max(figures, key=lambda corner: figures[corner])


# Command line

def corners_table(runs):
    errors = {}
    print("corner nf_model_db nf_spice_db nf_error_db")
    for corner in CORNERS:
        fit = read_fit(corner, runs)
        for key in ("nf_model_db", "nf_spice_db", "nf_error_db"):
            if key not in fit:
                raise FitError(f"{fit_path(corner, runs)}: missing {key}")
        errors[corner] = fit["nf_error_db"]
        print(f"{corner} {noise_figure_db(fit):.3f} {fit['nf_spice_db']:.3f} {fit['nf_error_db']:.3f}")
    worst = worst_corner(errors)
    print(f"worst: {errors[worst]:.3f} dB at {worst}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lichen.model")
    commands = parser.add_subparsers(dest="command", required=True)
    nf = commands.add_parser("nf", help="noise factor and noise-optimal Q at one corner")
    nf.add_argument("--corner", required=True)
    nf.add_argument("--q", type=float, help="input network Q (default: the fitted one)")
    nf.add_argument("--chi", type=float, default=0.0, help="chi_d of induced gate noise")
    nf.add_argument("--correlation", type=float, default=0.0, help="|c| of induced gate noise")
    nf.add_argument("--runs", default="runs")
    table = commands.add_parser("corners", help="model against transistors at every corner")
    table.add_argument("--runs", default="runs")
    args = parser.parse_args(argv)

    try:
        if args.command == "corners":
            corners_table(args.runs)
            return 0
        fit = read_fit(args.corner, args.runs)
    except FitError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    if args.q is not None and args.q <= 0:
        print("model error: --q must be positive", file=sys.stderr)
        return 2

    fitted_q = quality_factor(fit["cin_f"])
    q = fitted_q if args.q is None else args.q
    a = drain_coefficient(fit["gm_s"], fit["cin_f"], gamma_gdo(fit))
    if args.q is None:
        factor = noise_factor(fit, args.chi, args.correlation)
    else:
        factor = noise_factor_at_q(fit, q, args.chi, args.correlation)
    best = optimum_q(a, coil_quality(fit), args.chi, args.correlation)
    print(f"corner {args.corner}, {fit['temp_c']:g} C, fit from {fit_path(args.corner, args.runs)}")
    print(f"gm = {fit['gm_s'] * 1e3:.2f} mS, gdo = {fit['gdo_s'] * 1e3:.2f} mS, "
          f"Cin = {fit['cin_f'] * 1e12:.3f} pF, gamma = {gamma_gdo(fit) / fit['gdo_s']:.3f}, A = {a:.3f}")
    print(f"Lg = {fit['lg_h'] * 1e9:.3g} nH, Ls = {fit['ls_h'] * 1e9:.3g} nH, Qc = {coil_quality(fit):.3g}, "
          f"Rg + Rsrc = {fit['rseries_ohm']:.3g} ohm")
    print(f"Q = {q:.3f} (fitted {fitted_q:.3f}), chi_d = {args.chi:g}, |c| = {args.correlation:g}")
    print(f"noise factor = {factor:.4f}")
    print(f"noise figure = {10 * math.log10(factor):.3f} dB")
    print(f"noise-optimal Q = {best:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
