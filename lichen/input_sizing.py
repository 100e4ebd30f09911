# Input device sizing at typical

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from lichen import model

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
]
KIT_PARAMS = ("MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
              "process_mc_factor=1 mismatch_factor=1")

TEMPERATURE_C = 27.0
DRAIN_CURRENT = 6.0e-3
FINGERS = 60
FINGER_WIDTHS = [6.0, 8.0, 9.0, 10.0, 11.5, 13.0]
VCAS = 1.12
GATE_NOISE = (0.32, 0.55)


def header():
    lines = [f".param {KIT_PARAMS}"]
    lines += [f".include {PDK / name}" for name in KIT_FILES]
    lines += [f".temp {TEMPERATURE_C:g}"]
    return "\n".join(lines)


def input_device(finger):
    width = FINGERS * finger
    half = FINGERS // 2
    return (f"XM1 casc gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={width} nf={FINGERS}\n"
            f"+ ad={{{half}*{finger}*0.29}} as={{{half + 1}*{finger}*0.29}} "
            f"pd={{{FINGERS}*({finger}+0.29)}} ps={{{FINGERS + 2}*({finger}+0.29)}}")


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sizing.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = (\S+)", result.stdout, re.M)}
    if result.returncode != 0 or not figures:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def small_signal(finger, gate_volts):
    """Supply current, gm and the input capacitance of the cascoded device."""
    return run(f"""input device small signal
{header()}
Vdd vdd 0 1.8
Vgate gate 0 {gate_volts} ac 1
Vcas vcas 0 {VCAS}
Rload vdd load 95
{input_device(finger)}
XM2 load vcas casc 0 sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=60
+ ad={{30*5*0.29}} as={{31*5*0.29}} pd={{60*(5+0.29)}} ps={{62*(5+0.29)}}
.control
set num_threads=1
op
let idd = -i(vdd)
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "idd = $&idd"
echo "gm = $&gm"
ac lin 1 2.45g 2.45g
let cin = imag(-i(vgate))/(2*pi*2.45e9)
echo "cin = $&cin"
.endc
.end
""")


def drain_noise(finger, gate_volts):
    """Drain noise current density of the device alone, in A^2/Hz."""
    return run(f"""input device drain noise
{header()}
Vgate gate 0 {gate_volts} ac 1
{input_device(finger)}
Vdrain casc sense 0.3
Vsense sense 0 0
Hsense out 0 Vsense 1
Rout out 0 1e12 noisy=0
.control
set num_threads=1
set sqrnoise
noise v(out) Vgate lin 1 2.45g 2.45g 1
setplot noise1
let sid = onoise.m.xm1.msky130_fd_pr__nfet_01v8.id
echo "sid = $&sid"
.endc
.end
""")["sid"]


def gate_for_current(finger):
    low, high = 0.5, 1.2
    for _ in range(16):
        middle = (low + high) / 2
        if small_signal(finger, middle)["idd"] > DRAIN_CURRENT:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def main():
    print("finger_um width_um gate_v gm_ms cin_pf gamma_gdo_ms q a nf_db nf_gate_noise_db")
    for finger in FINGER_WIDTHS:
        gate_volts = gate_for_current(finger)
        figures = small_signal(finger, gate_volts)
        kelvin = TEMPERATURE_C + model.KELVIN
        gamma_gdo = drain_noise(finger, gate_volts) / (4 * model.BOLTZMANN * kelvin)
        gm, cin = figures["gm"], figures["cin"]
        q = model.quality_factor(cin)
        drain_coefficient = model.drain_coefficient(gm, cin, gamma_gdo)
        scale = model.thermal_scale(TEMPERATURE_C)
        plain = model.hand_noise_factor(q, drain_coefficient, scale=scale)
        with_gate = model.hand_noise_factor(q, drain_coefficient, model.COIL_Q, *GATE_NOISE, scale=scale)
        print(f"{finger:.1f} {FINGERS * finger:.0f} {gate_volts:.3f} {gm * 1e3:.1f} "
              f"{cin * 1e12:.3f} {gamma_gdo * 1e3:.1f} {q:.2f} {drain_coefficient:.3f} "
              f"{10 * math.log10(plain):.2f} {10 * math.log10(with_gate):.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
