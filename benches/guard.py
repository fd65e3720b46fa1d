"""Figures of the phase-B guard from benches/guard.sp: thresholds, delays, blank, quiet cases, kick, current."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from telzero import waves  # noqa: E402

# python3 benches/guard.py CORNER FOLDER: runs the deck at the corner in FOLDER, then measures
corners = {"tt": ("tt", "typical__cap_typical", 27, 1.8), "ss_hot": ("ss", "high__cap_high", 125, 1.71),
           "ss_cold": ("ss", "high__cap_high", -40, 1.71), "ff_hot": ("ff", "low__cap_low", 125, 1.89)}
process, rescap, temp, vdd = corners[sys.argv[1]]
folder = Path(sys.argv[2]).resolve()
folder.mkdir(parents=True, exist_ok=True)
deck = (Path(__file__).parent / "guard.sp").read_text()
deck = deck.replace("corners/tt", f"corners/{process}").replace("typical__cap_typical", rescap)
deck = deck.replace(".temp 27", f".temp {temp}").replace(".param vdd=1.8", f".param vdd={vdd}")
deck = deck.replace("../design/", str(Path(__file__).resolve().parents[1] / "design") + "/")
(folder / "guard.sp").write_text(deck)
with open(folder / "run.log", "w") as log:
    subprocess.run(["ngspice", "-b", "guard.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                   env={**os.environ, "OMP_NUM_THREADS": "1"}, check=True)
w = waves.read(folder / "guard.txt")
t = w["time"]
tb, tsb, te = 1e-6, 1.04e-6, 4e-6
o0, i0 = 0.9, 0.3


def rise(flag, after=0.0):
    up = np.nonzero((w[flag][1:] > vdd / 2) & (w[flag][:-1] <= vdd / 2) & (t[1:] > after))[0]
    if not len(up):
        return None
    k = up[0]
    return t[k] + (vdd / 2 - w[flag][k]) / (w[flag][k + 1] - w[flag][k]) * (t[k + 1] - t[k])


def high(flag, start, stop):
    span = (t > start) & (t < stop)
    return bool(np.any(w[flag][span] > vdd / 2))


def at(name, when):
    return float(np.interp(when, t, w[name]))


found = {}
# thresholds: d at the flag's rise on the slow ramps
found["v_lo_plus_mv"] = (at("v(o1)", rise("v(f1)", 2e-6)) - o0) * 1e3
found["v_lo_minus_mv"] = -(at("v(i2)", rise("v(f2)", 2e-6)) - i0) * 1e3
found["v_hi_plus_mv"] = (at("v(o3)", rise("v(f3)", tsb)) - o0) * 1e3
found["v_hi_minus_mv"] = -(o0 - at("v(o4)", rise("v(f4)", tsb))) * 1e3
# delays from d crossing the threshold of the same sign
for name, flag, slope, start, thr in (("fast_plus", "v(f5)", 3e6, 2e-6, found["v_lo_plus_mv"]),
                                      ("fast_minus", "v(f6)", -3e6, 2e-6, found["v_lo_minus_mv"]),
                                      ("slow_plus", "v(f7)", 0.15e6, 2e-6, found["v_lo_plus_mv"]),
                                      ("slow_minus", "v(f8)", -0.15e6, 2e-6, found["v_lo_minus_mv"])):
    crossing = start + thr * 1e-3 / slope
    r = rise(flag, start)
    found[f"delay_{name}_ns"] = (r - crossing) * 1e9 if r else float("nan")
# blank from sb's rise, a 10 mV step already present
r = rise("v(f9)", tsb)
found["blank_us"] = (r - tsb) * 1e6 if r else float("nan")
# flag fall after phi_b's fall
down = np.nonzero((w["v(f1)"][1:] < vdd / 2) & (w["v(f1)"][:-1] >= vdd / 2) & (t[1:] > te))[0]
found["flag_fall_ns"] = (t[down[0]] - te) * 1e9 if len(down) else float("nan")
# quiet cases: spikes, supply squares, kick instance
found["flag_on_spikes"] = int(high("v(f10)", 0, t[-1]))
found["flag_on_vdd_square"] = int(high("v(f11)", 0, t[-1]))
found["flag_on_vss_square"] = int(high("v(f12)", 0, t[-1]))
found["flag_on_kick_case"] = int(high("v(f13)", 0, t[-1]))
span = (t > tb) & (t < tb + 0.3e-6)
found["inn_kick_mv"] = float(np.max(np.abs(w["v(inn13)"][span] - i0))) * 1e3
found["inn_kick_fc"] = found["inn_kick_mv"] * 0.7
span = (t > te) & (t < te + 0.2e-6)
found["inn_kick_fall_mv"] = float(np.max(np.abs(w["v(inn13)"][span] - i0))) * 1e3
for name, start, stop in (("idd_phase_a_ua", 0.2e-6, 0.95e-6), ("idd_phase_b_ua", 2e-6, 3.9e-6)):
    span = (t > start) & (t < stop)
    found[name] = -float(np.trapezoid(w["i(vsup10)"][span], t[span]) / (t[span][-1] - t[span][0])) * 1e6
cinn = [line.split("=")[1] for line in (folder / "run.log").read_text().splitlines() if line.startswith("cinn")]
found["inn_cap_ff"] = float(cinn[0]) * 1e15
for name, value in found.items():
    print(f"{name} = {value:.4g}")
