import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from telzero import figures, waves  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
bench = sys.argv[1]
ac_runs = {"ac": (figures.ac, "ac_input.txt", "ac_supply.txt"),
           "nulling": (figures.nulling, "nulling_voltage.txt", "nulling_current.txt")}
transients = {"offset": figures.offset_bench, "function": figures.function_bench,
              "powerup": figures.function_bench, "windup": figures.windup_bench,
              "overload": figures.overload_bench, "ripple": figures.ripple_bench,
              "holds": figures.holds_bench, "step": figures.step_bench,
              "swing": figures.swing_bench}
if bench in ac_runs:
    measure, first, second = ac_runs[bench]
    found = measure(waves.read(folder / first), waves.read(folder / second))
elif bench == "glitch":
    found = figures.glitch_bench(waves.read(folder / "glitch.txt"), float(os.environ["SIGNOFF_VDD"]))
elif bench == "noise":
    tables = {name: waves.read(folder / f"noise_{name}.txt") for name in ("r", "b", "vref_r", "vref_b")}
    found = figures.noise_bench(tables, float(os.environ["SIGNOFF_TEMP"]))
elif bench in transients:
    found = transients[bench](waves.read(folder / f"{bench}.txt"), float(os.environ["SIGNOFF_VDD"]))
else:
    raise SystemExit(f"no bench {bench}")
for name, value in found.items():
    print(f"{name} = {value:.6g}")
