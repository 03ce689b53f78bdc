"""Self-checking bench of the wake-up sequencer in d_cosim around the behavioural model."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from squall_tank import bench, measure
from squall_tank.post_pd import time_mean

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "squall_tank_vco.va"
IMAGE = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
RTL = ROOT / "rtl" / "sequencer.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_test.sh"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# REF at the source: rising edges at 5 ns and every 10 ns after
REF_PERIOD = 10e-9
REF_FIRST = 5e-9
EDGE = 50e-12

# Sequence timing. PRE falls on the 5th REF edge after PD falls and READY rises on the 18th, which puts READY
# 170 to 180 ns after PD at 100 MHz. Both reach the pins one clock-to-output delay after their edge (about
# 0.11 ns through the bridges and kit buffers), and READY must come within 200 ns of PD.
PRE_EDGE = 5
READY_EDGE = 18
OUTPUT_DELAY = 1e-9
READY_LIMIT = 200e-9
FINAL = (250e-9, 300e-9)
SETTLE_BY = 150e-9
WAKE = 310e-9
POWER_UP = 40e-9
GAP = 60e-9

# settling tolerances of the wake rows, with the frequency read in 10 ns windows
AMPLITUDE_TOLERANCE = 0.10
FREQUENCY_TOLERANCE = 0.002
FREQUENCY_WINDOW = 10e-9

# parked levels, and the time that PD's reset may take to reach PRE and READY
PARKED = 0.05
RESET_DELAY = 1e-9
SWING_SPAN = (2e-9, 100e-9)

# The model turns its resonator at the carrier, so every running nanosecond costs about 500 time steps.
# Runs that judge only the sequence scale the coil's L by SLOW and its series loss by the root of SLOW,
# which divides the carrier by the root of SLOW and leaves the tank's Q and the envelope as they are.
# The mid-code wake runs both ways, and a check holds the two to each other.
SLOW = 1e6
MAX_STEP = 500e-12
# the envelope may differ by a tenth of its settling tolerance
SCALING_TOLERANCE = {"settled": 1e-9, "envelope": 1e-2, "frequency": 1e-6}

# the model's output variables are read through its instance
INSTANCE = "nvco"


@dataclass
class Episode:
    """A wake from power-down: PD falls phase after a REF edge, then pulses high (state, offset, width).

    A pulse's rise is counted from the first fall, and the wake is judged from the last fall.
    """
    name: str
    phase: float = 1e-9
    pulses: list = field(default_factory=list)


@dataclass
class Run:
    name: str
    slowed: bool
    episodes: list


# PD pulses from each state, rising at these times after PD's fall
STATES = {"synchronising": 12e-9, "precharge": 35e-9, "counting": 100e-9, "ready": 200e-9}
WIDTHS = (5e-9, 50e-9, 500e-9)
# PD rising in each cycle of precharge, the last two just ahead of and on the edge that releases PRE
PRECHARGE_RISES = (29.5e-9, 39.5e-9, 48.5e-9, 49.0e-9)


def plan():
    # Eight phases spread over the period, none on an edge, where either edge is a correct synchroniser outcome
    phases = [Episode("mid")] + [Episode(f"phase{index}", (index + 0.5) * REF_PERIOD / 8) for index in range(8)]
    phases += [Episode(f"precharge_rise_{1e9 * offset:g}ns", 1e-9, [("precharge", offset, 50e-9)])
               for offset in PRECHARGE_RISES]
    pulses = [Episode(f"{state}_{1e9 * width:g}ns", 1e-9, [(state, offset, width)])
              for width in WIDTHS for state, offset in STATES.items()]
    return [Run("wake", False, [Episode("mid")]), Run("phases", True, phases), Run("pulses", True, pulses)]


# Decks

def schedule(episodes):
    """PD's edges at the source as (time, level), and the stop time."""
    points = [(0.0, 1)]
    now = POWER_UP
    for episode in episodes:
        fall = REF_FIRST + REF_PERIOD * math.ceil((now - REF_FIRST) / REF_PERIOD) + episode.phase
        points.append((fall, 0))
        last = fall
        for _, offset, width in episode.pulses:
            points += [(fall + offset, 1), (fall + offset + width, 0)]
            last = fall + offset + width
        points.append((last + WAKE, 1))
        now = last + WAKE + GAP
    return points, now - GAP + 5e-9


def pwl(points):
    words = []
    level = None
    for time, value in points:
        value = "{vdd}" if value else "0"
        if time > 0.0:
            words += [f"{time - 0.5 * EDGE:.6e}", level, f"{time + 0.5 * EDGE:.6e}", value]
        else:
            words += ["0", value]
        level = value
    lines = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"


def coil(model):
    """The model's default coil inductance and series loss."""
    text = model.read_text()
    values = []
    for name in ("l_coil", "r_coil"):
        found = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s", text)
        if not found:
            raise measure.MeasureError(f"the model has no plain default for {name}")
        values.append(float(found.group(1)))
    return values


def deck(run, header, inductance, loss):
    points, stop = schedule(run.episodes)
    ref = (f"pulse(0 {{vdd}} {REF_FIRST - 0.5 * EDGE:.6e} {EDGE:g} {EDGE:g} {0.5 * REF_PERIOD - EDGE:.6e} "
           f"{REF_PERIOD:g})")
    card = ".model squall_tank_vco squall_tank_vco"
    if run.slowed:
        card += f" l_coil={inductance * SLOW:.6e} r_coil={loss * math.sqrt(SLOW):.6e}"
    return f"""squall-tank logic bench: sequencer in d_cosim around the model, {run.name}
.include {header}
.include {os.path.expandvars(STDCELL)}
.include sequencer_cosim.spice
{card}

Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* code 3, VT 0.6 V
Vcode0 code0 0 {{vdd}}
Vcode1 code1 0 {{vdd}}
Vcode2 code2 0 0
Vvt vt 0 0.6

* REF and PD through kit buffers on the bench supply
Vrefsrc refsrc 0 {ref}
Rrefsrc refsrc refin 50
Xrefdrv ref refin vbench 0 sg13g2_buf_1
Vpdsrc pdsrc 0 {pwl(points)}
Rpdsrc pdsrc pdin 50
Xpddrv pd pdin vbench 0 sg13g2_buf_1

Xsequencer ref pd pre ready vdd 0 sequencer_cosim

* the model in place of the macro, with the pin drive of benches/loads/macro_pins.spice
* The outputs carry no divider load: the model drives them through its own r_out, and the divider's
* capacitance would hold the time step to picoseconds for as long as the outputs run.
Rcode0 code0 code0_pin 1k
Rcode1 code1 code1_pin 1k
Rcode2 code2 code2_pin 1k
Rpd pd pd_pin 1k
Rvt vt vt_pin 1k
Cvt vt_pin 0 10p
Nvco outp outn tankp tankn code0_pin code1_pin code2_pin vt_pin pd_pin pre ready vdd 0 squall_tank_vco

.control
set wr_vecnames
set wr_singlescale
save v(ref) v(pd) v(pre) v(ready) v(outp) v(outn) @{INSTANCE}[envelope] @{INSTANCE}[frequency]
tran 10p {stop:.6e} 0 {MAX_STEP:g}
let envelope = @{INSTANCE}[envelope]
let frequency = @{INSTANCE}[frequency]
wrdata {run.name}.txt ref pd pre ready outp outn envelope frequency
.endc
.end
"""


# Checks

class Checks:
    """Counted checks; a failed one is printed with its rule."""

    def __init__(self):
        self.results = []

    def __call__(self, name, passed, measured, rule):
        self.results.append((name, bool(passed), measured))
        if not passed:
            print(f"FAIL {name}: {measured}; {rule}")

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.results if not passed)


def edges(time, signal, level, edge, start, stop):
    found = measure.crossings(time, signal, level, edge)
    return found[(found > start) & (found <= stop)]


def span(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no samples from {1e9 * start:.3f} to {1e9 * stop:.3f} ns")
    return signal[inside]


def settling(table, fall):
    """The model's final envelope and frequency after fall, and the time from fall at which both have settled.

    The envelope is judged sample by sample, the frequency as its mean over 10 ns windows. None if never.
    """
    time = table["time"]
    envelope_final = time_mean(time, table["envelope"], fall + FINAL[0], fall + FINAL[1])
    frequency_final = time_mean(time, table["frequency"], fall + FINAL[0], fall + FINAL[1])
    if envelope_final <= 0.0 or frequency_final <= 0.0:
        raise measure.MeasureError(f"the model's final envelope ({envelope_final:.4g} V) or frequency "
                                   f"({frequency_final:.4g} Hz) is not positive")

    inside = (time >= fall) & (time <= fall + FINAL[1])
    envelope_settled = measure.settled_time(time[inside] - fall, table["envelope"][inside], envelope_final,
                                            AMPLITUDE_TOLERANCE)
    starts = np.arange(0.0, FINAL[1] - FREQUENCY_WINDOW + 1e-12, FREQUENCY_WINDOW)
    windows = np.array([time_mean(time, table["frequency"], fall + start, fall + start + FREQUENCY_WINDOW)
                        for start in starts])
    frequency_settled = measure.settled_time(starts + 0.5 * FREQUENCY_WINDOW, windows, frequency_final,
                                             FREQUENCY_TOLERANCE)
    settled = None
    if envelope_settled is not None and frequency_settled is not None:
        settled = max(envelope_settled, frequency_settled)
    return {"settled": settled, "envelope": envelope_final, "frequency": frequency_final}


STATE_LEVELS = {"synchronising": (1, 0), "precharge": (1, 0), "counting": (0, 0), "ready": (None, 1)}


def power_down(check, label, table, vdd, first, rise, back, state):
    """The state reached when PD rises, and the parked levels while it is high."""
    time = table["time"]
    half = 0.5 * vdd
    before = rise - 0.2e-9
    pre, ready = (float(np.interp(before, time, table[key])) for key in ("pre", "ready"))
    want_pre, want_ready = STATE_LEVELS[state]
    reached = (want_pre is None or (pre > half) == bool(want_pre)) and (ready > half) == bool(want_ready)
    check(f"{label} state", reached,
          f"PD rises {1e9 * (rise - first):.2f} ns after its fall with PRE at {pre:.3f} V and READY at "
          f"{ready:.3f} V",
          f"the pulse must start in the {state} state")

    pre_low = span(time, table["pre"], rise + RESET_DELAY, back).min()
    high = {key: span(time, table[key], rise + RESET_DELAY, back).max() for key in ("ready", "outp", "outn")}
    check(f"{label} power_down", pre_low >= vdd - PARKED and max(high.values()) <= PARKED,
          f"while PD is high PRE falls to {pre_low:.3f} V and READY, OUTP and OUTN reach {high['ready']:.3f}, "
          f"{high['outp']:.3f} and {high['outn']:.3f} V",
          f"from {1e9 * RESET_DELAY:g} ns after PD rises PRE must stay within {1e3 * PARKED:g} mV of VDD and the "
          f"others below {1e3 * PARKED:g} mV")


def edge_check(check, label, name, at, fall, ref_rises, count):
    """A registered output must change within OUTPUT_DELAY after the count-th REF edge after PD falls."""
    after = ref_rises[ref_rises > fall]
    if after.size < count:
        raise measure.MeasureError(f"{label}: fewer than {count} REF edges after PD falls")
    edge = after[count - 1]
    check(f"{label} {name}_edge", edge < at <= edge + OUTPUT_DELAY,
          f"{name.upper()} changes {1e9 * (at - fall):.3f} ns after PD falls, {1e9 * (at - edge):.3f} ns after "
          f"REF edge {count}",
          f"it must change within {1e9 * OUTPUT_DELAY:g} ns after REF edge {count}")


def wake(check, label, table, vdd, fall, end, phase, ref_rises):
    """Checks of one wake from fall to PD's next rise at end; returns READY's rise and the model's settling."""
    time = table["time"]
    half = 0.5 * vdd
    ready_rises = edges(time, table["ready"], half, "rise", fall, end)
    ready_falls = edges(time, table["ready"], half, "fall", fall, end)
    pre_falls = edges(time, table["pre"], half, "fall", fall, end)
    settle = settling(table, fall)

    check(f"{label} ready_once", ready_rises.size == 1 and ready_falls.size == 0,
          f"READY rises {ready_rises.size} and falls {ready_falls.size} times while PD is low",
          "READY must rise once and stay high")
    check(f"{label} pre_once", pre_falls.size == 1, f"PRE falls {pre_falls.size} times while PD is low",
          "PRE must fall once")
    if pre_falls.size:
        edge_check(check, label, "pre", pre_falls[0], fall, ref_rises, PRE_EDGE)
    if settle["settled"] is not None:
        check(f"{label} settled", settle["settled"] <= SETTLE_BY,
              f"the model settles {1e9 * settle['settled']:.2f} ns after PD falls, to {settle['envelope']:.4g} V "
              f"and {1e-9 * settle['frequency']:.6g} GHz",
              f"it must settle within {1e9 * SETTLE_BY:g} ns")
    else:
        check(f"{label} settled", False, "the model's envelope or frequency never settles",
              f"it must settle within {1e9 * SETTLE_BY:g} ns")

    if ready_rises.size == 0:
        check(f"{label} ready_time", False, f"READY never rises after PD falls {1e9 * phase:.3f} ns after REF",
              "READY must rise")
        check(f"{label} ready_order", False, "READY never rises", "READY must rise after the model settles")
        return None, settle

    ready = ready_rises[0] - fall
    edge_check(check, label, "ready", ready_rises[0], fall, ref_rises, READY_EDGE)
    check(f"{label} ready_time", ready <= READY_LIMIT,
          f"READY rises {1e9 * ready:.3f} ns after PD falls {1e9 * phase:.3f} ns after REF",
          f"it must rise within {1e9 * READY_LIMIT:g} ns of PD")
    settled = settle["settled"]
    check(f"{label} ready_order", settled is not None and ready >= settled,
          f"READY rises {1e9 * ready:.2f} ns after PD falls and the model settles "
          f"{'never' if settled is None else f'at {1e9 * settled:.2f} ns'}",
          "READY must rise after the envelope is within 10% and the frequency within 0.2% of their final values")

    swinging = {key: span(time, table[key], ready_rises[0] + SWING_SPAN[0], ready_rises[0] + SWING_SPAN[1])
                for key in ("outp", "outn")}
    check(f"{label} outputs_run", all(values.max() > half > values.min() for values in swinging.values()),
          f"after READY OUTP spans {swinging['outp'].min():.3f} to {swinging['outp'].max():.3f} V and OUTN "
          f"{swinging['outn'].min():.3f} to {swinging['outn'].max():.3f} V",
          "both outputs must cross VDD/2 once READY is high")
    return ready_rises[0], settle


def judge(check, run, table, vdd):
    """Every episode of one run against its schedule; returns the settling of each episode by name."""
    time = table["time"]
    half = 0.5 * vdd
    points, _ = schedule(run.episodes)
    falls = measure.crossings(time, table["pd"], half, "fall")
    rises = measure.crossings(time, table["pd"], half, "rise")
    expected = sum(1 for _, level in points if level == 0)
    if falls.size != expected or rises.size != expected:
        raise measure.MeasureError(f"{run.name}: PD falls {falls.size} and rises {rises.size} times, "
                                   f"{expected} each expected")
    ref_rises = measure.crossings(time, table["ref"], half, "rise")
    if run.slowed:
        table = dict(table, frequency=table["frequency"] * math.sqrt(SLOW))

    settles = {}
    index = 0
    parked_from = time[0]
    for episode in run.episodes:
        label = f"{run.name}/{episode.name}"
        count = len(episode.pulses) + 1
        lows = list(zip(falls[index:index + count], rises[index:index + count]))
        index += count
        for number, (state, _, _) in enumerate(episode.pulses):
            power_down(check, label, table, vdd, lows[0][0], lows[number][1], lows[number + 1][0], state)

        fall, end = lows[-1]
        previous = ref_rises[ref_rises <= fall]
        phase = fall - previous[-1] if previous.size else float("nan")
        _, settles[episode.name] = wake(check, label, table, vdd, fall, end, phase, ref_rises)

        # outputs and READY parked in power-down and from each fall of PD until READY
        spans = [(parked_from, lows[0][0])]
        for start, stop in lows:
            ready = edges(time, table["ready"], half, "rise", start, stop)
            spans.append((start, ready[0] - 0.1e-9 if ready.size else stop))
        levels = {key: max(span(time, table[key], *interval).max() for interval in spans)
                  for key in ("outp", "outn", "ready")}
        check(f"{label} parked", max(levels.values()) <= PARKED,
              f"OUTP, OUTN and READY reach {1e3 * levels['outp']:.3f}, {1e3 * levels['outn']:.3f} and "
              f"{1e3 * levels['ready']:.3f} mV before READY",
              f"all three must stay below {1e3 * PARKED:g} mV in power-down and until READY")
        parked_from = end + RESET_DELAY
    return settles


def scaling(check, full, slowed):
    """The mid-code wake with the carrier slowed against the same wake at the model's own carrier."""
    if full["settled"] is None or slowed["settled"] is None:
        check("scaling", False, "the mid-code wake never settles in one of the two runs",
              "the slowed carrier must wake as the model's own")
        return
    errors = {"settled": abs(slowed["settled"] - full["settled"]),
              "envelope": abs(slowed["envelope"] / full["envelope"] - 1.0),
              "frequency": abs(slowed["frequency"] / full["frequency"] - 1.0)}
    check("scaling", all(errors[key] <= SCALING_TOLERANCE[key] for key in errors),
          f"with the carrier slowed the mid-code wake settles {1e9 * errors['settled']:.3f} ns apart, its "
          f"envelope {100 * errors['envelope']:.4f}% and its frequency {100 * errors['frequency']:.6f}% apart",
          f"they must agree within {1e9 * SCALING_TOLERANCE['settled']:g} ns, "
          f"{100 * SCALING_TOLERANCE['envelope']:g}% and {100 * SCALING_TOLERANCE['frequency']:g}%")


# Runs

def spiceinit(folder):
    kit = Path(os.path.expandvars(SPICEINIT)).read_text()
    kit = kit.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
    (folder / ".spiceinit").write_text(kit + "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "osdi squall_tank_vco.osdi\n")


def prepare(folder):
    for path in (MODEL, IMAGE, RESET_TEST):
        if not path.is_file():
            raise measure.MeasureError(f"{path.relative_to(ROOT)} is missing")
    if IMAGE.stat().st_mtime < RTL.stat().st_mtime:
        raise measure.MeasureError("the Icarus image is older than the RTL, run make rtl")
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise measure.MeasureError("SIGNOFF_HEADER is not set to a header file")
    if "PDK_ROOT" not in os.environ:
        raise measure.MeasureError("PDK_ROOT is not set")

    compiled = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "squall_tank_vco.osdi")],
                              capture_output=True, text=True)
    (folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise measure.MeasureError(f"openvaf fails on the model, see {folder / 'openvaf.log'}")

    frame = (ROOT / "benches" / "loads" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer_cosim.spice").write_text(frame)
    spiceinit(folder)
    return header


FATAL = re.compile(r"(?im)^\s*error\b.*$|^.*timestep too small.*$|^.*simulation aborted.*$")


def simulate(folder, runs, header):
    """Every run's deck, two at a time; any ngspice error fails the bench. Prints each run's CPU time."""
    inductance, loss = coil(MODEL)
    waiting = list(runs)
    active = {}
    problems = []
    while waiting or active:
        while waiting and len(active) < 2:
            run = waiting.pop(0)
            (folder / f"{run.name}.sp").write_text(deck(run, header, inductance, loss))
            with open(folder / f"{run.name}.log", "w") as log:
                job = subprocess.Popen(["ngspice", "-b", f"{run.name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            active[job.pid] = (run.name, job)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        name, job = active.pop(pid)
        job.returncode = os.waitstatus_to_exitcode(status)
        print(f"logic: {name} run, {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
        text = (folder / f"{name}.log").read_text(errors="replace")
        fatal = FATAL.search(text)
        if job.returncode != 0 or fatal:
            reason = fatal.group(0).strip() if fatal else f"ngspice exit {job.returncode}"
            problems.append(f"{name}: {reason}")
    if problems:
        raise measure.MeasureError("simulation failed: " + "; ".join(problems))


def reset_test():
    """The Icarus reset test, whose figure line is passed through."""
    result = subprocess.run(["bash", str(RESET_TEST)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    lines = re.findall(r"(?m)^unknown_outputs = \S+$", result.stdout)
    if result.returncode != 0 or len(lines) != 1:
        sys.stderr.write(result.stdout)
        raise measure.MeasureError(f"the reset test exits {result.returncode} with {len(lines)} figure lines")
    print(lines[0])


COLUMNS = ["time", "ref", "pd", "pre", "ready", "outp", "outn", "envelope", "frequency"]


def body():
    folder = bench.run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    header = prepare(folder)
    reset_test()

    runs = plan()
    simulate(folder, runs, header)
    check = Checks()
    settles = {run.name: judge(check, run, measure.read_table(folder / f"{run.name}.txt", COLUMNS), vdd)
               for run in runs}
    scaling(check, settles["wake"]["mid"], settles["phases"]["mid"])

    with open(folder / "checks.txt", "w") as stream:
        for name, passed, measured in check.results:
            stream.write(f"{'pass' if passed else 'FAIL'}  {name}: {measured}\n")
    cpu = os.times()
    print(f"logic: {cpu.children_user + cpu.children_system:.1f} CPU seconds in all", file=sys.stderr)
    print(f"checks = {len(check.results)}")
    print(f"failures = {check.failures}")


if __name__ == "__main__":
    bench.main(body)
