"""Model bench: block simulations, fitted model parameters, and the model against the whole circuit."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

from squall_tank import bench, measure

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "squall_tank_vco.va"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# fitted point, then the compared point
FIT_CODE, FIT_VT = 2, 0.4
COMPARE_CODE, COMPARE_VT = 3, 0.6
VT_POINTS = np.round(np.arange(0.2, 1.0001, 0.05), 3)

# Schedule of the oscillator transient (s). PRE falls 50 ns after PD, as the sequencer releases it. The tank
# starts once the loops have woken, during PRE at typical and some 8 ns after it at slow. READY rises
# before the tank swings, so that the output stage's start does not disturb the envelope. The fitted
# point is read once the amplitude loop has settled, then CODE and VT change and the compared point is
# read: the step from code 2 to 3 switches one bank unit, and three bits at once left the envelope
# ringing 20 ns later at typical.
PD_FALL, READY, RELEASE, SWITCH, STOP = 1e-9, 21e-9, 51e-9, 115e-9, 138e-9
PRE_WINDOW = (12e-9, 20e-9)
FIT_WINDOW = (107e-9, 115e-9)
COMPARE_WINDOW = (130e-9, 138e-9)

# The tank leaves power-down balanced and the devices are silent, so a seeded current of about the tank's
# thermal noise starts it.
NOISE = "Inoise tankp tankn dc 0 trrandom(2 100p 0 0.4u 0)"
COIL_CURRENT = "l.xmacro.xdut.xcoil.l1#branch"

FATAL = re.compile(r"(?im)^\s*error\b.*$|^.*timestep too small.*$|^.*simulation aborted.*$|^.*no such vector.*$")


class BenchError(measure.MeasureError):
    """A simulation or a fit that failed."""


# Run folder and decks

def spiceinit(folder, osdi=None):
    text = SPICEINIT.read_text().replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", "ihp-sg13g2")
    lines = [text, "set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    if osdi:
        lines.append(f"osdi '{osdi}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def common_lines(title):
    return [
        f"squall-tank model bench: {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]


def simulate(folder, name, lines, cpu):
    """Run one deck in a folder of its own, on one thread, and stop the bench on any error."""
    work = folder / name
    work.mkdir(exist_ok=True)
    shutil.copy(folder / ".spiceinit", work / ".spiceinit")
    (work / "run.sp").write_text("\n".join(lines) + "\n.end\n")
    before = os.times()
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu[name] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    text = (work / "run.log").read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit {result.returncode}"
        raise BenchError(f"{name} run failed: {reason} (see {work / 'run.log'})")
    return work


def figures(path, names):
    """The named values that a deck echoed as name = value lines."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BenchError(f"{path} has no value for {', '.join(missing)}")
    return values


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def step(at, start, end):
    return f"pwl(0 {{{start}}} {at:.5g} {{{start}}} {at + 0.1e-9:.5g} {{{end}}})"


def write_table(name, vectors):
    return ["set wr_vecnames", "set wr_singlescale", f"wrdata {name} " + " ".join(vectors)]


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BenchError(f"no samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def phasor(time, signal, freq, start, stop):
    """Complex amplitude at freq over the whole cycles that fit between start and stop."""
    cycles = np.floor((stop - start) * freq)
    if cycles < 3:
        raise BenchError("fewer than three cycles for a phasor")
    stop = start + cycles / freq
    grid = np.linspace(start, stop, int(cycles) * 200 + 1)
    values = np.interp(grid, time, signal)
    return 2.0 * np.trapezoid(values * np.exp(-2j * np.pi * freq * grid), grid) / (stop - start)


# Coil

def coil_deck():
    lines = common_lines("coil admittance")
    lines += [
        "Xcoil tankp tankn coil",
        "Vp tankp 0 dc 0 ac 0.5",
        "Vn tankn 0 dc 0 ac 0.5 180",
        ".ac lin 41 8G 12G",
        ".control", "run",
        "let admittance = -i(Vp) / (v(tankp) - v(tankn))",
        "let y_re = real(admittance)", "let y_im = imag(admittance)",
    ]
    return lines + write_table("coil.txt", ["y_re", "y_im"]) + [".endc"]


def fit_coil(work):
    table = measure.read_table(work / "coil.txt", ["frequency", "y_re", "y_im"], min_rows=10)
    omega = 2 * np.pi * table["frequency"]
    admittance = table["y_re"] + 1j * table["y_im"]

    def residual(p):
        inductance, resistance, capacitance = p[0] * 1e-9, p[1], p[2] * 1e-15
        error = (1.0 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance - admittance)
        error /= np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [1.0, 5.0, 0.0], bounds=([0.01, 0.0, 0.0], [100.0, 1e3, 1e4]))
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 1e-3:
        raise BenchError(f"the coil's admittance does not fit a series RL with a shunt C (error {worst:.2g})")
    return {"l_coil": result.x[0] * 1e-9, "r_coil": result.x[1], "c_coil": result.x[2] * 1e-15}


def coil_admittance(params, freq):
    omega = 2 * np.pi * freq
    return 1.0 / (params["r_coil"] + 1j * omega * params["l_coil"]) + 1j * omega * params["c_coil"]


# Oscillator transient: wake at the fitted point, then the compared point

def oscillator_deck(title, dut, probes):
    """The whole macro in the bench frame of the tune bench, with dut lines that define squall_tank."""
    lines = common_lines(title) + dut
    lines += [
        f".include {ROOT / 'benches/loads/divider_input.spice'}",
        f".include {ROOT / 'benches/loads/macro_pins.spice'}",
        NOISE,
        "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}",
        f"Vpd pd 0 {step(PD_FALL, 'vdd', 0)}",
        f"Vpre pre_source 0 {step(RELEASE, 'vdd', 0)}", "Rpre pre_source pre 1k",
        f"Vready ready_source 0 {step(READY, 0, 'vdd')}", "Rready ready_source ready 1k",
        f"Vvt vt 0 {step(SWITCH, FIT_VT, COMPARE_VT)}",
    ]
    # The code bits change 0.5 ns after VT and 10 ps apart, so that no two sources put a breakpoint on the
    # same instant (the tune bench's code counter does the same).
    for bit, (before, after) in enumerate(zip(code_bits(FIT_CODE), code_bits(COMPARE_CODE))):
        lines.append(f"Vc{bit} code{bit} 0 {step(SWITCH + 0.5e-9 + bit * 10e-12, f'{before}*vdd', f'{after}*vdd')}")
    # VT changes within the run, so the pin keeps the tune bench's 0.5 pF
    lines += [
        "Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=0.5p",
        ".save v(tankp) v(tankn) i(Vdd) " + " ".join(probes),
        f".tran 2p {STOP:.5g} 0 2p",
        ".control", "run",
        "let tank = v(tankp) - v(tankn)", "let common = (v(tankp) + v(tankn)) / 2", "let idd = -i(Vdd)",
    ]
    return lines + write_table("oscillator.txt", ["tank", "common", "idd", *probes]) + [".endc"]


def fit_oscillator(work, coil):
    table = measure.read_table(work / "oscillator.txt", ["time", "tank", "common", "idd", COIL_CURRENT], min_rows=1000)
    time, tank = table["time"], table["tank"]
    start, stop = FIT_WINDOW
    freq = measure.frequency(time, tank, start, stop)
    voltage = phasor(time, tank, freq, start, stop)

    # Whatever the coil's current does not carry, the rest of the tank does: the core, buffer and wiring
    # at their class-C amplitude, bank and varactor included.
    blocks = -phasor(time, table[COIL_CURRENT], freq, start, stop) / voltage
    c_blocks = float(blocks.imag / (2 * np.pi * freq))
    c_resonance = float(-coil_admittance(coil, freq).imag / (2 * np.pi * freq))

    # envelope: growth once the loops have woken, its peak, then the amplitude loop's settling
    centres, amplitudes = measure.envelope(time, tank, PD_FALL, SWITCH)
    peak_index = int(np.argmax(amplitudes))
    peak, peak_time = float(amplitudes[peak_index]), float(centres[peak_index])
    rising = (centres < peak_time) & (amplitudes > 0.02 * peak) & (amplitudes < 0.3 * peak)
    if rising.sum() < 2:
        raise BenchError("too few envelope points on the growth to fit it")
    slope, intercept = np.polyfit(centres[rising], np.log(amplitudes[rising]), 1)
    if slope <= 0:
        raise BenchError("the envelope does not grow after PD falls")
    start_time = (np.log(0.02 * peak) - intercept) / slope

    # The amplitude loop slews down from the peak before it settles, so the amplitude is the fitted
    # window's and the time constant is fitted to the whole fall. At slow the loop is still creeping down
    # in that window.
    final = float(np.mean(amplitudes[(centres >= start) & (centres <= stop)]))
    falling = centres > peak_time
    if falling.sum() < 20:
        raise BenchError("too few envelope points after the peak to fit the settling")

    def settle(t, tau_ns):
        return final + (peak - final) * np.exp(-(t - peak_time) / (tau_ns * 1e-9))

    try:
        (tau_ns,), _ = curve_fit(settle, centres[falling], amplitudes[falling], p0=[15.0], maxfev=20000)
    except RuntimeError as error:
        raise BenchError(f"the settling of the envelope does not fit: {error}") from None
    if not 0.5 < tau_ns < 500:
        raise BenchError(f"the settling time constant is out of range: {tau_ns:.1f} ns")

    # common mode, leaving the rail where power-down parks it
    common = table["common"]
    running = window_mean(time, common, start, stop)
    parked = float(common[0])
    travel = np.sign(running - parked) * (common - parked)
    crossed = measure.crossings(time, travel, 0.632 * abs(running - parked))
    crossed = crossed[crossed > PD_FALL]
    if crossed.size == 0:
        raise BenchError("the tank's common mode never leaves its park level after PD falls")

    return {
        "fit_ghz": freq / 1e9, "fit_vpk": abs(voltage), "c_blocks": c_blocks, "c_resonance": c_resonance,
        "amplitude": float(final), "amplitude_start": peak, "t_start": float(start_time - PD_FALL),
        "tau_grow": 1.0 / slope, "tau_settle": tau_ns * 1e-9, "v_common": running,
        "tau_common": float(crossed[0] - PD_FALL),
        "i_pre": window_mean(time, table["idd"], *PRE_WINDOW), "i_total": window_mean(time, table["idd"], start, stop),
    }


def compared_frequency(work):
    table = measure.read_table(work / "oscillator.txt", ["time", "tank"], min_rows=1000)
    return measure.frequency(table["time"], table["tank"], *COMPARE_WINDOW)


# Buffer driven at the tank's amplitude, READY low and then high

def buffer_deck(freq, amplitude, common):
    lines = common_lines("output buffer at the tank's amplitude")
    lines += [
        f".include {ROOT / 'benches/loads/divider_input.spice'}",
        "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Vpd pd 0 0",
        f"Vready ready_source 0 {step(8e-9, 0, 'vdd')}", "Rready ready_source ready 1k",
        f"Vtp drive_p 0 sin({common:.5f} {amplitude / 2:.5f} {freq:.7g} 0 0 0)",
        f"Vtn drive_n 0 sin({common:.5f} {amplitude / 2:.5f} {freq:.7g} 0 0 180)",
        "Rtp drive_p tankp 10", "Rtn drive_n tankn 10",
        "Xbuffer tankp tankn outp outn pd ready vdd 0 output_buffer",
        "Xwires tankp tankn outp outn 0 wire_loads",
        "Xload outp outn vdd_load 0 divider_input",
        ".save v(drive_p) v(tankp) v(tankn) v(outp) i(Vdd)",
        ".tran 2p 18n 0 2p",
        ".control", "run",
        "let tank = v(tankp) - v(tankn)", "let current = (v(drive_p) - v(tankp)) / 10", "let idd = -i(Vdd)",
    ]
    return lines + write_table("buffer.txt", ["tank", "current", "idd", "v(outp)"]) + [".endc"]


def fit_buffer(work, freq, vdd):
    table = measure.read_table(work / "buffer.txt", ["time", "tank", "current", "idd", "v(outp)"], min_rows=1000)
    time = table["time"]
    start, stop = 14e-9, 18e-9
    admittance = phasor(time, table["current"], freq, start, stop) / phasor(time, table["tank"], freq, start, stop)
    _, outp = measure.window(time, table["v(outp)"], start, stop)
    return {
        "c_buffer": float(admittance.imag / (2 * np.pi * freq)),
        "i_outputs": window_mean(time, table["idd"], start, stop) - window_mean(time, table["idd"], 4e-9, 8e-9),
        "out_high": float(outp.max()) / vdd, "out_low": float(outp.min()) / vdd,
    }


# Power-down

def pd_deck():
    lines = common_lines("power-down")
    lines += [
        f".include {ROOT / 'circuits/squall_tank.spice'}",
        f".include {ROOT / 'benches/loads/divider_input.spice'}",
        f".include {ROOT / 'benches/loads/macro_pins.spice'}",
        "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Vpd pd 0 {vdd}", "Vpre pre 0 {vdd}", "Vready ready 0 0",
        "Vc0 code0 0 {vdd}", "Vc1 code1 0 {vdd}", "Vc2 code2 0 0", f"Vvt vt 0 {COMPARE_VT}",
        "Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins",
        ".save i(Vdd) v(tankp)",
        ".tran 1n 200n 0",
        ".control", "run",
        "meas tran idd avg i(Vdd) from=100n to=200n",
        "meas tran park avg v(tankp) from=100n to=200n",
        "let pd_idd = -idd", "echo \"pd_idd = $&pd_idd\"", "echo \"pd_park = $&park\"",
        ".endc",
    ]
    return lines


# Extracted wiring inside the bank units and the varactor

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    match = re.match(r"^([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise BenchError(f"cannot read the value {word} in the extracted netlist")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def extracted_wiring(path):
    """Capacitors of the extracted vco_core by net, and the bank units' plate nets on each tank side."""
    couplings, plates = {}, {"tankp": [], "tankn": []}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "vco_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c") and len(words) >= 4:
            first, second, value = words[1], words[2], spice_number(words[3])
            for net, other in ((first, second), (second, first)):
                couplings.setdefault(net, {})
                couplings[net][other] = couplings[net].get(other, 0.0) + value
        elif inside and words[0].startswith("x") and "cap_cmim" in words and "l=4.96u" in words \
                and "w=4.96u" in words and words[1] in plates:
            plates[words[1]].append(words[2])
    if not couplings or not all(len(nets) == 7 for nets in plates.values()):
        raise BenchError(f"{path} has no extracted vco_core with seven bank units")
    return couplings, plates


def wiring_lines(couplings, nets, node, own_tank):
    """Capacitors that put the mean wiring of the given nets onto one node of a schematic block.

    Wiring to the node's own tank line stays there; wiring to any other net goes to ground.
    """
    to_tank = to_ground = 0.0
    for net in nets:
        for other, value in couplings.get(net, {}).items():
            if other == own_tank:
                to_tank += value
            elif other not in ("tankp", "tankn", net):
                to_ground += value
    to_tank, to_ground = to_tank / len(nets), to_ground / len(nets)
    return [f"Cwire_{node} {node} vss {to_ground:.6g}", f"Cwire_{node}_tank {node} {own_tank} {to_tank:.6g}"], \
        to_ground + to_tank


def wired_block(name, extra):
    """A schematic block from circuits/ with extra lines before its .ends."""
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    marker = re.search(rf"(?im)^\.ends\s+{name}\s*$", text)
    if not marker:
        raise BenchError(f"circuits/{name}.spice has no .ends {name}")
    return text[:marker.start()] + "* wiring of the extracted core\n" + "\n".join(extra) + "\n" + text[marker.start():]


# Bank and varactor

def bank_deck(freq, common, unit):
    lines = common_lines("bank capacitance at every code")
    lines += [
        f".include {ROOT / 'circuits/cap_bank.spice'}", f".include {unit}",
        ".param b0=0 b1=0 b2=0",
        "Xbank tankp tankn code0 code1 code2 pd vdd 0 cap_bank",
        "Vdd vdd 0 {vdd}", "Vpd pd_source 0 0", "Rpd pd_source pd 1k",
        "Vc0 c0 0 {vdd*b0}", "Rc0 c0 code0 1k", "Vc1 c1 0 {vdd*b1}", "Rc1 c1 code1 1k",
        "Vc2 c2 0 {vdd*b2}", "Rc2 c2 code2 1k",
        f"Vtp drive_p 0 dc {common:.5f} ac 0.5", f"Vtn drive_n 0 dc {common:.5f} ac 0.5 180",
        "Rtp drive_p tankp 10", "Rtn drive_n tankn 10",
        ".control",
    ]
    for code in range(8):
        bits = code_bits(code)
        lines += [f"alterparam b0 = {bits[0]}", f"alterparam b1 = {bits[1]}", f"alterparam b2 = {bits[2]}",
                  "reset", f"ac lin 1 {freq:.7g} {freq:.7g}",
                  "let admittance = (v(drive_p) - v(tankp)) / 10 / (v(tankp) - v(tankn))",
                  "let value = real(imag(admittance) / (2 * pi * frequency))",
                  f"echo \"c_bank{code} = $&value\"", "destroy all"]
    return lines + [".endc"]


def varactor_deck(freq, amplitude, common, varactor):
    lines = common_lines("varactor large-signal capacitance over VT")
    lines += [
        f".include {varactor}",
        ".param vtune=0.6",
        "Xvar tankp tankn vt pd vdd 0 varactor",
        "Vdd vdd 0 {vdd}", "Vpd pd_source 0 0", "Rpd pd_source pd 1k",
        "Vt vt_source 0 {vtune}", "Rt vt_source vt 1k", "Ct vt 0 10p",
        f"Vtp drive_p 0 sin({common:.5f} {amplitude / 2:.5f} {freq:.7g} 0 0 0)",
        f"Vtn drive_n 0 sin({common:.5f} {amplitude / 2:.5f} {freq:.7g} 0 0 180)",
        "Rtp drive_p tankp 10", "Rtn drive_n tankn 10",
        ".control",
        f"let omega = 2 * pi * {freq:.7g}",
    ]
    # the gates' mean level shifts while the drive starts and returns through the bias dividers in about
    # 2 ns, so each point is read in its last nanosecond
    for index, vt in enumerate(VT_POINTS):
        lines += [
            f"alterparam vtune = {vt}", "reset", "tran 2p 8n 7n 2p",
            "linearize v(drive_p) v(tankp) v(tankn)",
            "let vdiff = v(tankp) - v(tankn)", "let current = (v(drive_p) - v(tankp)) / 10",
            "let phase = omega * time",
            "let v_re = mean(vdiff * cos(phase))", "let v_im = mean(vdiff * sin(phase))",
            "let i_re = mean(current * cos(phase))", "let i_im = mean(current * sin(phase))",
            "let value = (i_re * v_im - i_im * v_re) / (v_re * v_re + v_im * v_im) / omega",
            f"echo \"c_var{index} = $&value\"", "destroy all",
        ]
    return lines + [".endc"]


def varactor_curve(vt, c):
    """Generalised logistic in VT, as in the model, with capacitances in fF."""
    return c[0] + c[1] / (1 + np.exp(-(vt - c[2]) / c[3])) ** c[4]


def fit_varactor(values):
    scaled = np.array([values[f"c_var{index}"] for index in range(len(VT_POINTS))]) * 1e15

    def residual(c):
        return varactor_curve(VT_POINTS, c) - scaled

    guess = [scaled.min(), np.ptp(scaled), 0.5, 0.1, 1.0]
    result = least_squares(residual, guess, bounds=([0, 0, 0.0, 0.01, 0.1], [1e3, 1e3, 1.5, 1.0, 10]))
    if not result.success:
        raise BenchError("the varactor's C-V does not fit")
    names = ("c_var_min", "c_var_span", "v_var_mid", "v_var_width", "c_var_shape")
    scales = (1e-15, 1e-15, 1.0, 1.0, 1.0)
    fitted = {name: float(value * scale) for name, value, scale in zip(names, result.x, scales)}
    return fitted, result.x, float(np.max(np.abs(residual(result.x)))) * 1e-15


# Model

def model_card(params):
    body = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model squall_tank_model squall_tank_vco {body}"


def compile_model(folder, cpu):
    osdi = folder / "squall_tank_vco.osdi"
    before = os.times()
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    after = os.times()
    cpu["openvaf"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    if compiled.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {compiled.stderr.strip() or compiled.stdout.strip()}")
    return osdi


# Bench

def body():
    folder = bench.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)
    cpu = {}

    work = simulate(folder, "coil", coil_deck(), cpu)
    params = fit_coil(work)

    # whole circuit: the wake at the fitted point, then the compared point
    work = simulate(folder, "transistors", oscillator_deck(
        f"whole circuit at code {FIT_CODE}, VT {FIT_VT} V, then code {COMPARE_CODE}, VT {COMPARE_VT} V",
        [f".include {ROOT / 'circuits/squall_tank.spice'}"], [COIL_CURRENT]), cpu)
    fit = fit_oscillator(work, params)
    f_transistors = compared_frequency(work)

    work = simulate(folder, "pd", pd_deck(), cpu)
    park = figures(work / "run.log", ["pd_idd", "pd_park"])

    freq, amplitude, common = fit["fit_ghz"] * 1e9, fit["fit_vpk"], fit["v_common"]
    work = simulate(folder, "buffer", buffer_deck(freq, amplitude, common), cpu)
    buffer = fit_buffer(work, freq, vdd)

    # bank and varactor from circuits/, with the mean wiring that the extracted core puts on their inner nets
    couplings, plates = extracted_wiring(os.environ["SIGNOFF_NETLIST"])
    plate_p, plate_wiring = wiring_lines(couplings, plates["tankp"], "plate_p", "tankp")
    plate_n, _ = wiring_lines(couplings, plates["tankn"], "plate_n", "tankn")
    gate_p, gate_wiring = wiring_lines(couplings, ["xvaractor_gate_p"], "gate_p", "tankp")
    gate_n, _ = wiring_lines(couplings, ["xvaractor_gate_n"], "gate_n", "tankn")
    unit = folder / "bank_unit_wired.spice"
    unit.write_text(wired_block("bank_unit", plate_p + plate_n))
    varactor_wired = folder / "varactor_wired.spice"
    varactor_wired.write_text(wired_block("varactor", gate_p + gate_n))

    work = simulate(folder, "bank", bank_deck(freq, common, unit), cpu)
    bank = figures(work / "run.log", [f"c_bank{code}" for code in range(8)])
    work = simulate(folder, "varactor", varactor_deck(freq, amplitude, common, varactor_wired), cpu)
    varactor, curve, varactor_error = fit_varactor(
        figures(work / "run.log", [f"c_var{index}" for index in range(len(VT_POINTS))]))

    # the fixed share: core, buffer and wiring in oscillation, less the bank and varactor at the fitted point
    params["c_fixed"] = fit["c_blocks"] - bank[f"c_bank{FIT_CODE}"] - varactor_curve(FIT_VT, curve) * 1e-15
    params.update({f"c_bank{code}": bank[f"c_bank{code}"] for code in range(8)})
    params.update(varactor)
    for name in ("amplitude", "amplitude_start", "t_start", "tau_grow", "tau_settle", "v_common", "tau_common",
                 "i_pre"):
        params[name] = fit[name]
    params["i_run"] = fit["i_total"] - buffer["i_outputs"]
    for name in ("i_outputs", "out_high", "out_low"):
        params[name] = buffer[name]
    params["v_park"] = park["pd_park"]
    params["i_pd"] = park["pd_idd"]

    card = model_card(params)
    (folder / "model_card.spice").write_text(card + "\n")
    saved = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "parameters": params}
    (folder / "model_parameters.json").write_text(json.dumps(saved, indent=1) + "\n")
    spiceinit(folder, compile_model(folder, cpu))

    # the model stands in for the macro under the macro's subcircuit name, in the same frame and schedule
    probe = "@n.xmacro.xdut.nmodel[frequency]"
    work = simulate(folder, "model", oscillator_deck(
        f"model at code {FIT_CODE}, VT {FIT_VT} V, then code {COMPARE_CODE}, VT {COMPARE_VT} V",
        [card, ".subckt squall_tank outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss",
         "Nmodel outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss squall_tank_model",
         ".ends squall_tank"], [probe]), cpu)
    f_model = compared_frequency(work)
    table = measure.read_table(work / "oscillator.txt", ["time", probe], min_rows=1000)
    f_equation = window_mean(table["time"], table[probe], *COMPARE_WINDOW)

    bench.report("mid_error_pct", 100.0 * abs(f_model / f_transistors - 1.0))
    bench.report("model_ghz", f_model / 1e9)
    bench.report("model_equation_ghz", f_equation / 1e9)
    bench.report("transistor_ghz", f_transistors / 1e9)
    bench.report("fit_ghz", fit["fit_ghz"])
    bench.report("fit_tank_ff", fit["c_blocks"] * 1e15)
    bench.report("coil_resonance_error_pct", 100.0 * (fit["c_blocks"] / fit["c_resonance"] - 1.0))
    bench.report("buffer_ff", buffer["c_buffer"] * 1e15)
    bench.report("varactor_fit_error_ff", varactor_error * 1e15)
    bench.report("plate_wiring_ff", plate_wiring * 1e15)
    bench.report("varactor_gate_wiring_ff", gate_wiring * 1e15)
    for name, value in params.items():
        bench.report(f"model_{name}", value)
    for name, seconds in cpu.items():
        bench.report(f"cpu_{name}_s", seconds, 4)
    bench.report("cpu_s", sum(cpu.values()), 4)


if __name__ == "__main__":
    bench.main(body)
