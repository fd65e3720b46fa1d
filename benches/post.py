import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from telzero import figures, waves  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
bench = sys.argv[1]
if bench == "ac":
    found = figures.ac(waves.read(folder / "ac_input.txt"), waves.read(folder / "ac_supply.txt"))
elif bench == "nulling":
    found = figures.nulling(waves.read(folder / "nulling_voltage.txt"), waves.read(folder / "nulling_current.txt"))
elif bench in ("offset", "function"):
    found = getattr(figures, f"{bench}_bench")(waves.read(folder / f"{bench}.txt"), float(os.environ["SIGNOFF_VDD"]))
elif bench == "windup":
    found = figures.windup_bench(waves.read(folder / "windup.txt"), float(os.environ["SIGNOFF_VDD"]))
elif bench == "powerup":
    found = figures.function_bench(waves.read(folder / "powerup.txt"), float(os.environ["SIGNOFF_VDD"]))
else:
    raise SystemExit(f"no bench {bench}")
for name, value in found.items():
    print(f"{name} = {value:.6g}")
