"""The step sweep's table: the step bench's figures from the runs of `signoff sim ... step --at ...`.

    python -m telzero.step_sweep DESCRIPTION OUT... > doc/step_sweep.md

Each OUT is one sim's --out folder; DESCRIPTION names the runs in the table's first line. The exit
status is 3 when the table is written but a run printed no figures (it is listed as failed). Each step
of a run is placed by its own parameter end_N, so a placement's figures are the worst over the steps
placed there: the worst |offset| after the step and the residual per mV of the step."""

import re
import sys
from pathlib import Path

# the step bench's parameters, as signoff writes them into each run's folder name, CORNER_NAME_VALUE...
STEPS = 4
PARAMETERS = ("dv", "edge", "inject") + tuple(f"end_{number}" for number in range(1, STEPS + 1))
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
# the rows' limits
VOS_LIMIT = 100.0
RESIDUAL_LIMIT = 8.0
# a measured edge agrees with the run's parameter within this (us): the edge is found on the samples
EDGE_AGREE = 0.05


def parameters(name):
    """{parameter: value} from a run folder's name."""
    found = {}
    for key in PARAMETERS:
        match = re.search(rf"_{key}_({NUMBER})(?=_|$)", name)
        if not match:
            raise ValueError(f"{name}: no value of {key}")
        found[key] = float(match.group(1))
    return found


def _last_line(path):
    if not path.is_file():
        return None
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else None


def run_figures(folder):
    """(figures, reason): the figures that a run's post script printed, or None and why there are none."""
    figures = {}
    log = folder / "post.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"(\w+) = ({NUMBER}|nan|-?inf)", line.strip())
            if match:
                figures[match[1]] = float(match[2])
    if "vos_max_uv" in figures:
        return figures, None
    reason = _last_line(log) or _last_line(folder / "run.log") or "no log"
    return None, reason[:120]


def check(name, values, figures):
    """The figures must describe the run that the folder's name gives."""
    for number in range(1, STEPS + 1):
        size = figures[f"step{number}_mv"] * (-1) ** (number + 1)
        if abs(size - values["dv"] * 1e3) > 1e-3 * max(1.0, values["dv"] * 1e3):
            raise ValueError(f"{name}: step {number} of {figures[f'step{number}_mv']:g} mV, not {values['dv'] * 1e3:g}")
        if abs(figures[f"step{number}_edge_us"] - values["edge"] * 1e6) > EDGE_AGREE:
            raise ValueError(f"{name}: an edge of {figures[f'step{number}_edge_us']:g} us, not {values['edge'] * 1e6:g}")
    if abs(figures["inject_mv"] - values["inject"] * 1e3) > 0.01:
        raise ValueError(f"{name}: {figures['inject_mv']:g} mV injected, not {values['inject'] * 1e3:g}")


def collect(folders):
    """[(values, figures or None, reason or None)] of every run under each OUT/spec/step."""
    found = []
    for out in folders:
        folder = Path(out) / "spec" / "step"
        if not folder.is_dir():
            raise ValueError(f"{folder}: no runs of the step bench")
        runs = [child for child in sorted(folder.iterdir()) if child.is_dir()]
        if not runs:
            raise ValueError(f"{folder}: no runs of the step bench")
        for child in runs:
            values = parameters(child.name)
            figures, reason = run_figures(child)
            if figures is not None:
                check(child.name, values, figures)
            found.append((values, figures, reason))
    if not found:
        raise ValueError("no sim folders given")
    return found


def placements(results):
    """{(dv, edge, inject, end): [(figures or None, step number, reason)]}, one entry for each step."""
    cells = {}
    for values, figures, reason in results:
        for number in range(1, STEPS + 1):
            key = (values["dv"], values["edge"], values["inject"], values[f"end_{number}"])
            cells.setdefault(key, []).append((figures, number, reason))
    return cells


def _place(end):
    """A column's heading: where the step ends, from the clock edge that starts its phase B."""
    if 0 < end < 0.5e-6:
        return f"{end * 1e6:g} (A to B)"
    if 10e-6 < end < 10.5e-6:
        return f"{end * 1e6:g} (B to A)"
    if end > 10.5e-6:
        return f"{end * 1e6:g} (in A)"
    return f"{end * 1e6:g}"


def _vos(entries):
    value = max(figures[f"vos_after_step{number}_uv"] for figures, number, _ in entries)
    return f"**{value:.1f}**" if value > VOS_LIMIT else f"{value:.1f}"


def _residual(entries):
    values = [figures[f"residual_step{number}_per_mv_uv"] for figures, number, _ in entries
              if f"residual_step{number}_per_mv_uv" in figures]
    if not values:
        return "-"
    value = max(values, key=abs)
    return f"**{value:+.1f}**" if abs(value) > RESIDUAL_LIMIT else f"{value:+.1f}"


def _has_residual(entries):
    return any(figures is not None and f"residual_step{number}_per_mv_uv" in figures for figures, number, _ in entries)


def _grid(cells, edge, inject, cell, ends):
    sizes = sorted({key[0] for key in cells})
    lines = ["| step | " + " | ".join(_place(end) for end in ends) + " |", "|---|" + "---|" * len(ends)]
    for size in sizes:
        row = []
        for end in ends:
            entries = cells.get((size, edge, inject, end))
            if not entries:
                row.append("")
            elif any(figures is None for figures, _, _ in entries):
                row.append("failed")
            else:
                row.append(cell(entries))
        lines.append(f"| {size * 1e3:g} mV | " + " | ".join(row) + " |")
    return lines


def table(results, description):
    """The sweep's table in markdown: for each sign and edge, the worst offset after the steps at each
    placement and size, and their residual per mV."""
    cells = placements(results)
    lines = [f"Generated by `make step-sweep` from {description}; do not edit.", "",
             "# In-range output steps: sweep at tt", "",
             "The step bench (design notes, In-range output steps) at tt: out stepped up, down, up and down "
             "by the step, centred on mid-supply. Columns give where a step ends, in us from the clock "
             "edge that starts its phase B (the switches close about 40 ns later).", "",
             f"The offset is the worst |offset| in uV over the phases with ready high and no part of an "
             f"edge in them, from each step placed there to the next step (limit {VOS_LIMIT:g} uV). The "
             f"residual is the change of the next phase A's offset per mV of out's step, the largest of "
             f"the steps placed there, signed (negative: against out's move), for steps ending in the last "
             f"microsecond of phase B (limit {RESIDUAL_LIMIT:g} uV/mV). Bold misses its limit; failed is a "
             "run that printed no figures (listed below)."]
    ends = sorted({key[3] for key in cells})
    # the residual only where a step ends in the last microsecond of phase B
    residual_ends = [end for end in ends if any(_has_residual(entries) for key, entries in cells.items() if key[3] == end)]
    for inject in sorted({key[2] for key in cells}, reverse=True):
        for edge in sorted({key[1] for key in cells}):
            shown = f"{edge * 1e6:g} us" if edge >= 1e-6 else f"{edge * 1e9:g} ns"
            lines += ["", f"## {inject * 1e3:+g} mV injected, edges of {shown}", "", "Offset, uV:", ""]
            lines += _grid(cells, edge, inject, _vos, ends)
            if residual_ends:
                lines += ["", "Residual, uV per mV of step:", ""]
                lines += _grid(cells, edge, inject, _residual, residual_ends)
    failed = [(values, reason) for values, figures, reason in results if figures is None]
    lines += ["", "## Failed runs", ""]
    if failed:
        for values, reason in failed:
            ends = ", ".join(f"{values[f'end_{number}'] * 1e6:g}" for number in range(1, STEPS + 1))
            lines.append(f"- step {values['dv'] * 1e3:g} mV, edge {values['edge'] * 1e9:g} ns, ends {ends} us, "
                         f"{values['inject'] * 1e3:+g} mV injected: {reason}")
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


# exit status when the table is written but some run printed no figures
FAILED_RUNS = 3


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    results = collect(argv[2:])
    sys.stdout.write(table(results, argv[1]))
    failed = sum(figures is None for _, figures, _ in results)
    if failed:
        print(f"{failed} of {len(results)} runs printed no figures", file=sys.stderr)
        raise SystemExit(FAILED_RUNS)


if __name__ == "__main__":
    main(sys.argv)
