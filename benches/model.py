"""The model bench, and long records from the model alone (records FOLDER)."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from telzero import model, waves  # noqa: E402

SWEEP_MV = (-20, -10, 0, 10, 20)
# ngspice runs at once inside one corner's bench, each on one thread
WORKERS = 2
# transistor sweep: enable, then a step every STEP_US; each step is held long enough to settle
# with the slow phase-B loop (tau_B 6.6 to 11.5 us over the corners, with ready high and plain cycles) and then gives
# its last four auto-zero cycles
ENABLE_US = 43.0
FIRST_US = 303.0
STEP_US = 300.0
SWEEP_RUNS = {"negative": (-20, -10, 0), "positive": (20, 10)}
NOISE_GAIN = 2.0
# phase-change run: static phase b until 1 us, then a and b in turn; the holds take three cycles to
# reach their steady pattern, so the last three changes are measured
CHANGES_US = (1.0, 11.0, 21.0, 31.0, 41.0, 51.0, 61.0)
CHANGE_STOP_US = 65.0
CHANGE_VECTORS = ("v(inp) v(inn) v(phi_a) v(phi_b) v(xamp.sa) v(xamp.sb) v(xamp.nout_a) v(xamp.nout_b) "
                  "v(xamp.vref_aux) v(xamp.ca_p) v(xamp.ca_n) v(xamp.cb_p) v(xamp.cb_n)")

# ngspice tries gmin stepping and then source stepping for an operating point: a warning that one
# failed is followed by the next, and one that none finds is an error
STEPPING = r"^\s*warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$"

MODEL_SOURCES = ("model/telzero_model.sv", "model/telzero_model_bench.sv", "rtl/sequencer.sv")
SAMPLE_NS = 10
# the model bench's clock: its first rising edge and period
CLOCK_FIRST_US = 5.0
CLOCK_PERIOD_US = 10.0
# the step record: out 0.3 V up, past the guard's thresholds, then down by 0.9 of its lower one
STEP_MV = (300.0, -0.9 * model.LOOP_TT["guard_lo_mv"])
STEP_EDGE_US = 0.1
STEP_END_US = 9.3
STEP_FIRST = 3
STEP_CYCLES = 4


class BenchError(RuntimeError):
    pass


def point_name(millivolts):
    return f"{'n' if millivolts < 0 else 'p'}{abs(millivolts):g}" if millivolts else "0"


# netlists

def amplifier_lines(tag, ports, cut=None):
    """telzero_amp written out flat, so that a deck can reach its inner nets: every inner net and
    instance takes the suffix _tag, ports take the nets given. cut names one nulling output,
    nout_a or nout_b: the nulling amplifier's side of it is namp_tag and the core's side keeps its
    own name, nout_a_tag or nout_b_tag."""
    text = (ROOT / "design/telzero_amp.spice").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")]
    header = [words for words in lines if words[0].lower() == ".subckt"]
    if len(header) != 1 or header[0][1] != "telzero_amp":
        raise BenchError("design/telzero_amp.spice: expected one .subckt telzero_amp")
    formal = header[0][2:]
    if sorted(formal) != sorted(ports):
        raise BenchError(f"telzero_amp ports {formal} differ from {sorted(ports)}")
    written = [f"* telzero_amp {tag}"]
    cuts = 0
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        nets = []
        for net in words[1:-1]:
            if net in ports:
                nets.append(ports[net])
            elif cell == "null_amp" and net == cut:
                nets.append(f"namp_{tag}")
                cuts += 1
            else:
                nets.append(f"{net}_{tag}")
        written.append(" ".join([f"{words[0]}_{tag}", *nets, cell]))
    if cut is not None and cuts != 1:
        raise BenchError(f"design/telzero_amp.spice: the null_amp instance drives {cut} {cuts} times, expected once")
    return "\n".join(written)


def supplies(header, netlist):
    return f""".include {header}
.include {netlist}

.param level0={{-vdd/2}}
vsup vdd 0 dc {{vdd}}
vrefsup isup 0 dc {{vdd}}
vcm src 0 dc 0
vlevel lev 0 dc {{level0}}
"""


def bench_ports(tag, phases):
    """Reference current, input source, injection and noise-gain-2 network of one instance, as in
    the offset bench; phases gives the static levels of phi_a, phi_b, phi_ra, phi_rb."""
    return {"vdd": "vdd", "vss": "0", "inp": f"inp{tag}", "inn": f"inn{tag}", "gp": f"gp{tag}",
            "out": f"out{tag}", "iref": f"iref{tag}", "overload": f"overload{tag}", "guard": f"guard{tag}",
            **dict(zip(("phi_a", "phi_b", "phi_ra", "phi_rb"), ("vdd" if high else "0" for high in phases)))}


def surroundings(tag, injected_mv, feedback=True):
    lines = [f"iref{tag} isup iref{tag} dc 2u",
             f"riref{tag} isup iref{tag} 100meg",
             f"rin{tag} src inp{tag} 1k",
             f"vinj{tag} gp{tag} inp{tag} dc {injected_mv * 1e-3:g}",
             f"xload{tag} out{tag} 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55"]
    if feedback:
        lines += [f"xrf{tag} out{tag} inn{tag} 0 sky130_fd_pr__res_high_po w=0.35 l=100",
                  f"xrg{tag} inn{tag} lev 0 sky130_fd_pr__res_high_po w=0.35 l=100"]
    return "\n".join(lines)


def point_deck(header, netlist, injected_mv):
    """Static phase b at one injection: the nulling loop cut at nout_b for its loop gain (instance b),
    and both loops opened at low frequency for the main gain and B_M (instance m)."""
    phase_b = (False, True, True, False)
    return f"""telzero model: loop gains in a static phase b, {injected_mv:g} mV injected

{supplies(header, netlist)}
* phase b loop gain by double injection at nout_b
{surroundings("b", injected_mv)}
{amplifier_lines("b", bench_ports("b", phase_b), cut="nout_b")}
vzb nout_b_b namp_b dc 0 ac 1
izb 0 nout_b_b dc 0 ac 0

* main gain and B_M: both loops closed at dc only
{surroundings("m", injected_mv, feedback=False)}
{amplifier_lines("m", bench_ports("m", phase_b), cut="nout_b")}
xrfm outm fbm 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrgm fbm lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
lbm fbm innm 1e15
cbm innm acm 1
vacm acm 0 dc 0 ac 0
lnm namp_m nout_b_m 1e15
cnm nout_b_m nacm 1
vnacm nacm 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata point_op.txt v(inpb) v(innb) v(nout_b_b) v(vref_aux_b) v(cb_p_b) v(cb_n_b) v(outb)
ac dec 20 0.01 100meg
wrdata point_voltage.txt v(namp_b) v(nout_b_b) v(inpb) v(innb)
alter @vzb[acmag]=0
alter @izb[acmag]=1
ac dec 20 0.01 100meg
wrdata point_current.txt i(vzb)
alter @izb[acmag]=0
alter @vacm[acmag]=1
ac dec 2 0.01 0.1
wrdata point_main.txt v(outm) v(innm)
alter @vacm[acmag]=0
alter @vnacm[acmag]=1
ac dec 2 0.01 0.1
wrdata point_auxiliary.txt v(outm) v(cb_p_m) v(cb_n_m)
.endc
"""


def states_deck(header, netlist):
    """Static phase a (its loop gain and the offset that CA holds), state r (the raw offset and where
    each nulling output rests), and every switch open (the capacitance of each nulling output and
    of the plus plates, each driven in turn from a copy of vref_aux)."""
    return f"""telzero model: static phase a, state r and the capacitances of the nulling outputs and the holds

{supplies(header, netlist)}
* phase a loop gain by double injection at nout_a
{surroundings("a", 0)}
{amplifier_lines("a", bench_ports("a", (True, False, False, True)), cut="nout_a")}
vza nout_a_a namp_a dc 0 ac 1
iza 0 nout_a_a dc 0 ac 0

* state r
{surroundings("r", 0)}
{amplifier_lines("r", bench_ports("r", (False, False, True, True)))}

* every switch open, the nulling outputs and the plates held at vref_aux; branch a carries the
* fold current here, as it does when its switch closes, and branch b is off
{surroundings("c", 0)}
{amplifier_lines("c", bench_ports("c", (False, False, False, False)))}
eout_a out_a_copy 0 vref_aux_c 0 1
vout_a nout_a_c out_a_copy dc 0 ac 0
eout_b out_b_copy 0 vref_aux_c 0 1
vout_b nout_b_c out_b_copy dc 0 ac 0
eca ca_copy 0 vref_aux_c 0 1
vca_p ca_p_c ca_copy dc 0 ac 0
eca_n ca_n_c 0 vref_aux_c 0 1
ecb cb_copy 0 vref_aux_c 0 1
vcb_p cb_p_c cb_copy dc 0 ac 0
ecb_n cb_n_c 0 vref_aux_c 0 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata states_op.txt v(ca_p_a) v(ca_n_a) v(inpr) v(innr) v(nout_a_r) v(nout_b_r) v(vref_aux_r)
ac dec 20 0.01 100meg
wrdata phase_a_voltage.txt v(namp_a) v(nout_a_a) v(ca_p_a) v(ca_n_a)
alter @vza[acmag]=0
alter @iza[acmag]=1
ac dec 20 0.01 100meg
wrdata phase_a_current.txt i(vza)
alter @iza[acmag]=0
alter @vout_a[acmag]=1
ac dec 2 1meg 10meg
wrdata capacitance_out_a.txt i(vout_a)
alter @vout_a[acmag]=0
alter @vout_b[acmag]=1
ac dec 2 1meg 10meg
wrdata capacitance_out_b.txt i(vout_b)
alter @vout_b[acmag]=0
alter @vca_p[acmag]=1
ac dec 2 1meg 10meg
wrdata capacitance_ca.txt i(vca_p)
alter @vca_p[acmag]=0
alter @vcb_p[acmag]=1
ac dec 2 1meg 10meg
wrdata capacitance_cb.txt i(vcb_p)
.endc
"""


def control_source(name, levels, vdd_expression="{vdd}"):
    """A control driven from a 1 kOhm source with 1 ns edges: levels is [(time_us, high)]."""
    points = []
    for moment, high in levels:
        level = vdd_expression if high else "0"
        if points:
            points.append(f"{moment:g}u {points[-1].split()[-1]}")
            points.append(f"{moment + 0.001:g}u {level}")
        else:
            points.append(f"0 {level}")
    return (f"v{name} {name}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_source {name} 1k")


def change_deck(header, netlist, injected_mv):
    """Phase changes from a static phase b at this injection, a and b in turn, with the controls as
    the sequencer requests them (each phase's request falls as the next one rises)."""
    phase_a = [(0, False)] + [(moment, number % 2 == 0) for number, moment in enumerate(CHANGES_US)]
    phase_b = [(0, True)] + [(moment, number % 2 == 1) for number, moment in enumerate(CHANGES_US)]
    return f"""telzero model: phase changes, {injected_mv:g} mV injected

{supplies(header, netlist)}
.include {ROOT / "design/telzero_amp.spice"}
{surroundings("", injected_mv)}
xamp vdd 0 inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
{control_source("phi_a", phase_a)}
{control_source("phi_b", phase_b)}
{control_source("phi_ra", [(0, True), (CHANGES_US[0], False)])}
{control_source("phi_rb", [(0, False)])}

.control
set wr_singlescale
set wr_vecnames
save {CHANGE_VECTORS}
tran 5n {CHANGE_STOP_US:g}u 0 20n
wrdata change.txt {CHANGE_VECTORS}
.endc
"""


def sweep_deck(header, netlist, steps_mv):
    """The whole circuit with the sequencer, en high from ENABLE_US, the injection stepped."""
    points = ["0 0", "32u 0", f"33u {steps_mv[0] * 1e-3:g}"]
    stop = FIRST_US
    for previous, step in zip(steps_mv, steps_mv[1:]):
        points += [f"{stop - 1:g}u {previous * 1e-3:g}", f"{stop:g}u {step * 1e-3:g}"]
        stop += STEP_US
    return f"""telzero model: transistor sweep {', '.join(f'{step:g}' for step in steps_mv)} mV injected

{supplies(header, netlist)}
.include {ROOT / "design/telzero_amp.spice"}
.include sequencer.spice

vclock clocksource 0 pulse(0 {{vdd}} 5u 5n 5n 4.995u 10u)
rclock clocksource clk 1k
venable enablesource 0 pwl(0 0 {ENABLE_US:g}u 0 {ENABLE_US + 0.005:g}u {{vdd}})
renable enablesource en 1k
rin src inp 1k
vinject gp inp pwl({' '.join(points)})
xrf out inn 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrg inn lev 0 sky130_fd_pr__res_high_po w=0.35 l=100
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xamp vdd 0 inp inn gp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd 0 clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer
iref isup iref dc 2u
riref isup iref 100meg

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(gp) v(en) v(clk) v(xamp.sa) v(xamp.sb)
tran 20n {stop:g}u 0 100n
let injected = v(gp) - v(inp)
wrdata sweep.txt v(inp) v(inn) injected v(en) v(clk) v(xamp.sa) v(xamp.sb)
.endc
"""


def segments(steps_mv):
    """(injection in mV, start, stop in s) of each step of a sweep run."""
    found, start = [], ENABLE_US
    stop = FIRST_US
    for step in steps_mv:
        found.append((step, start * 1e-6, stop * 1e-6))
        start, stop = stop, stop + STEP_US
    return found


# runs

def troubles(log):
    """The lines of an ngspice log that void its run."""
    return [line for line in log.split("\n")
            if re.search(r"^\s*error|fatal|aborted|timestep too small|singular matrix|failed", line, re.I)
            and not re.search(STEPPING, line, re.I)]


def spice(folder, name, text, outputs):
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(text)
    for table in outputs:
        (run / table).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=run,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    trouble = troubles(log)
    missing = [table for table in outputs if not (run / table).is_file()]
    if result.returncode or trouble or missing:
        detail = "; ".join(trouble[:3] + [f"no {table}" for table in missing]) or f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed: {detail}")
    return run


def icarus(folder, name, parameters, injected_mv, stop_us, clock_stop_us=None, steps=(), loop=model.LOOP_TT,
           sample_ns=SAMPLE_NS):
    """A run of the model with the sequencer; steps are out's, [(mV, end in us, edge in us)]."""
    table = folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(folder / "model.vvp"), f"+injected_mv={injected_mv:g}",
                 f"+enable_us={ENABLE_US:g}", f"+stop_us={stop_us:g}", f"+sample_ns={sample_ns:g}",
                 f"+table={table}"]
    if clock_stop_us is not None:
        arguments.append(f"+clock_stop_us={clock_stop_us:g}")
    if steps:
        for key, column in (("step_mv", 0), ("step_at_us", 1), ("step_edge_us", 2)):
            arguments.append(f"+{key}={','.join(f'{step[column]:.9g}' for step in steps)}")
    arguments += [f"+{key}={value:.9g}" for key, value in model.plusargs(parameters, loop).items()]
    result = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode or "FATAL" in result.stdout + result.stderr or not table.is_file():
        raise BenchError(f"{name}: the model failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return waves.read(table)


def build_model(folder):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"),
                             *[str(ROOT / source) for source in MODEL_SOURCES]],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def sequencer_view(folder):
    built = ROOT / "build/sequencer.vvp"
    if not built.is_file():
        raise BenchError("build/sequencer.vvp is missing: run make rtl")
    shutil.copy(built, folder / "sequencer.vvp")
    text = (ROOT / "rtl/sequencer.spice").read_text()
    if "$ROOT/build/sequencer.vvp" not in text:
        raise BenchError("rtl/sequencer.spice no longer names $ROOT/build/sequencer.vvp")
    (folder / "sequencer.spice").write_text(text.replace("$ROOT/build/sequencer.vvp", "./sequencer.vvp"))


def bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None

    build_model(folder)
    jobs = {}
    for run, steps in SWEEP_RUNS.items():
        deck = sweep_deck(header, netlist, steps)
        jobs[f"sweep_{run}"] = (deck, ["sweep.txt"])
    jobs["states"] = (states_deck(header, netlist), [
        "states_op.txt", "phase_a_voltage.txt", "phase_a_current.txt",
        "capacitance_out_a.txt", "capacitance_out_b.txt", "capacitance_ca.txt", "capacitance_cb.txt"])
    for millivolts in SWEEP_MV:
        jobs[f"point_{point_name(millivolts)}"] = (point_deck(header, netlist, millivolts), [
            "point_op.txt", "point_voltage.txt", "point_current.txt", "point_main.txt", "point_auxiliary.txt"])
        jobs[f"change_{point_name(millivolts)}"] = (change_deck(header, netlist, millivolts), ["change.txt"])

    for name in jobs:
        if name.startswith("sweep_"):
            (folder / name).mkdir(exist_ok=True)
            sequencer_view(folder / name)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(spice, folder, name, *job) for name, job in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}
    analyse(folder, runs, vdd)


def analyse(folder, runs, vdd):
    # parameters, from the block runs alone
    shared = model.states(runs["states"])
    points = {}
    for millivolts in SWEEP_MV:
        name = point_name(millivolts)
        found = model.point(runs[f"point_{name}"], NOISE_GAIN) | {"noise_gain": NOISE_GAIN}
        found |= model.phase_change(runs[f"change_{name}"] / "change.txt", vdd, shared, CHANGES_US[-3:], found)
        points[millivolts] = found
    parameters = model.assemble(shared, points, NOISE_GAIN)

    # the model and the transistors over the sweep
    modelled = {}
    for millivolts in SWEEP_MV:
        table = icarus(folder, f"model_{point_name(millivolts)}", parameters[millivolts], millivolts, FIRST_US)
        modelled |= model.final_offsets(table, [(millivolts, ENABLE_US * 1e-6, FIRST_US * 1e-6)], "vos",
                                        "switch_a", "switch_b", 0.5)
    measured = {}
    for run, steps in SWEEP_RUNS.items():
        table = waves.read(runs[f"sweep_{run}"] / "sweep.txt")
        table["vos"] = table["v(inp)"] - table["v(inn)"]
        measured |= model.final_offsets(table, segments(steps), "vos", "v(xamp.sa)", "v(xamp.sb)", vdd / 2)

    error = model.residual(measured, modelled)
    model.write_sweep(folder / "model_sweep.csv", measured, modelled)
    model.write_parameters(folder / "model_params.txt", parameters)
    for name, value in (model.figures(parameters, measured, modelled) | model.time_constant_checks(shared, points)).items():
        print(f"{name} = {value:.6g}")
    print(f"residual_error_uv = {error * 1e6:.6g}")
    return shared, points, parameters, measured, modelled


def records(folder):
    """The offset over 50 auto-zero cycles after enable at 20 mV injected, its drift with the clock
    stopped in phase a for 1 ms after 20 cycles, and out stepped with ready high, with the guard
    and without, from the model alone."""
    parameters = model.read_parameters(folder / "model_params.txt")
    chosen = parameters[20]
    build_model(folder)
    cycles = 50
    # the first three cycles after enable are long ones (40 us each)
    stop_us = ENABLE_US + 20 * (cycles + 6)
    table = icarus(folder, "model_settling", chosen, 20, stop_us)
    settling = model.cycle_offsets(table, ENABLE_US * 1e-6)[:cycles]
    if len(settling) < cycles:
        raise BenchError(f"only {len(settling)} auto-zero cycles in the settling record")
    # the clock stops 1 us into the 21st phase a after enable, so cb is held from then on
    halt_us = model.phase_starts(table, "A", ENABLE_US * 1e-6)[20] * 1e6 + 1
    table = icarus(folder, "model_drift", chosen, 20, halt_us + 1000, clock_stop_us=halt_us)
    drift = model.drift(table, halt_us * 1e-6, 1e-3)
    model.write_records(folder, settling, drift)

    # out stepped with ready high: a step each STEP_CYCLES auto-zero cycles from the STEP_FIRST-th
    # phase B after ready, each ending STEP_END_US after the clock edge that starts its phase B
    ready = model.ready_rise(table)
    closings = model.phase_starts(table, "B", ready)
    edges = CLOCK_FIRST_US + np.floor((closings * 1e6 - CLOCK_FIRST_US) / CLOCK_PERIOD_US) * CLOCK_PERIOD_US
    ends = [edges[STEP_FIRST + number * STEP_CYCLES] + STEP_END_US for number in range(len(STEP_MV))]
    steps = [(millivolts, end, STEP_EDGE_US) for millivolts, end in zip(STEP_MV, ends)]
    stop_us = ends[-1] + 2 * CLOCK_PERIOD_US * STEP_CYCLES
    runs = {}
    for name, loop in (("guarded", model.LOOP_TT), ("unguarded", model.UNGUARDED)):
        runs[name] = icarus(folder, f"model_step_{name}", chosen, 20, stop_us, steps=steps, loop=loop, sample_ns=5)
    start = (ends[0] - 2 * CLOCK_PERIOD_US) * 1e-6
    model.write_step_record(folder, model.step_record(runs["guarded"], runs["unguarded"], start, stop_us * 1e-6))
    found = {name: model.step_figures(table, 20) for name, table in runs.items()}

    print("from the real-number model (no transistors), parameters of", folder / "model_params.txt")
    print(f"settling: {len(settling)} auto-zero cycles at 20 mV injected written to {folder / 'model_settling.csv'}")
    print(f"drift with the clock stopped: {drift[-1][1] - drift[0][1]:.4g} uV over 1 ms written to {folder / 'model_drift.csv'}")
    told = ", ".join(f"{millivolts:g} mV" for millivolts in STEP_MV)
    print(f"steps of out ({told}, {STEP_EDGE_US * 1e3:g} ns edges, ending {STEP_END_US:g} us into a phase B) written "
          f"to {folder / 'model_step.csv'}")
    for name, figures in found.items():
        after = ", ".join(f"{figures[f'vos_after_step{number}_uv']:.4g}" for number in range(1, len(STEP_MV) + 1))
        print(f"{name}: worst |offset| after each step {after} uV, {figures['guard_events']:g} guard events, "
              f"ready low {figures['ready_low_us']:g} us")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["records"] and len(sys.argv) == 3:
            records(Path(sys.argv[2]).resolve())
        elif len(sys.argv) == 1:
            bench()
        else:
            raise BenchError("usage: benches/model.py [records FOLDER]")
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
