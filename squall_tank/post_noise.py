"""Leeson estimate of phase noise at code 3, VT 0.6 V, from the tables that benches/noise.sp writes."""

import math
import os

import numpy as np

from squall_tank import bench, measure

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
SETTLED = (70e-9, 90e-9)


def leeson_dbc(offset, f0, q, rp, amplitude, noise_factor, temp_k):
    """Single-sideband phase noise (dBc/Hz) of a parallel tank at offset from f0.

    L = 10 log10((2 F k T / Ps) (f0 / (2 Q offset))^2) with Ps = A^2 / (2 Rp), A the peak amplitude.
    """
    for name, value in (("offset", offset), ("f0", f0), ("Q", q), ("Rp", rp), ("amplitude", amplitude),
                        ("noise factor", noise_factor), ("temperature", temp_k)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be positive, got {value}")
    power = amplitude**2 / (2.0 * rp)
    return 10.0 * math.log10(2.0 * noise_factor * BOLTZMANN * temp_k / power * (f0 / (2.0 * q * offset)) ** 2)


def _inside(freq, point):
    if not freq[0] < point < freq[-1]:
        raise measure.MeasureError(f"{point / 1e9:.3f} GHz is outside the sweep")


def resonator_at(freq, impedance, f_run):
    """Rp (ohm) and loaded Q of the resonator at the running frequency f_run.

    The pairs add capacitance in conduction that the held-off core lacks. It is taken as lossless and
    sized to pull the resonance to f_run, so Q = (w / 2G) (dB/dw + dC), with dC = -B(f_run) / w.
    """
    _inside(freq, f_run)
    admittance = 1.0 / impedance
    omega = 2.0 * np.pi * freq
    conductance = float(np.interp(f_run, freq, admittance.real))
    if conductance <= 0:
        raise measure.MeasureError("the resonator shows no loss at the running frequency")
    omega_run = 2.0 * np.pi * f_run
    slope = float(np.interp(f_run, freq, np.gradient(admittance.imag, omega)))
    added = -float(np.interp(f_run, freq, admittance.imag)) / omega_run
    return 1.0 / conductance, omega_run * (slope + added) / (2.0 * conductance)


def tank_noise_factor(freq, impedance, density, f_run, temp_k):
    """Noise of the resonator over the thermal noise of its own loss, S_v / (4 k T Re Z), at f_run."""
    _inside(freq, f_run)
    resistance = float(np.interp(f_run, freq, impedance.real))
    return float(np.interp(f_run, freq, density**2)) / (4.0 * BOLTZMANN * temp_k * resistance)


def pair_gamma(gm_nmos, gm_pmos, nmos_density, pmos_density, temp_k):
    """Channel noise of one NMOS and one PMOS over 4 k T times the conductance they give together."""
    return (nmos_density**2 + pmos_density**2) / (4.0 * BOLTZMANN * temp_k * (gm_nmos + gm_pmos))


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is not set to a temperature") from None


def body():
    folder = bench.run_folder()
    temp_k = temperature()

    running = measure.read_table(folder / "noise_tran.txt", ["time", "tank"])
    f_run, amplitude, _, _ = bench.settled_point(running["time"], running["tank"], *SETTLED)

    sweep = measure.read_table(folder / "noise_tank_z.txt", ["frequency", "zreal", "zimag"])
    impedance = sweep["zreal"] + 1j * sweep["zimag"]
    rp, q = resonator_at(sweep["frequency"], impedance, f_run)
    noise = measure.read_table(folder / "noise_tank_sv.txt", ["frequency", "tank_noise"])
    if not np.array_equal(noise["frequency"], sweep["frequency"]):
        raise measure.MeasureError("the noise and impedance sweeps differ")
    tank_factor = tank_noise_factor(sweep["frequency"], impedance, noise["tank_noise"], f_run, temp_k)

    # The pairs' mean negative conductance in steady state equals the tank loss, and while they stay in
    # saturation their channel noise adds gamma times the tank's own noise for any conduction angle.
    gm = measure.read_table(folder / "noise_probe_gm.txt", ["gm_nmos", "gm_pmos"], min_rows=1)
    probe = measure.read_table(folder / "noise_probe_id.txt", ["frequency", "nmos_noise", "pmos_noise"])
    _inside(probe["frequency"], f_run)
    gamma = pair_gamma(gm["gm_nmos"][0], gm["gm_pmos"][0], np.interp(f_run, probe["frequency"], probe["nmos_noise"]),
                       np.interp(f_run, probe["frequency"], probe["pmos_noise"]), temp_k)
    noise_factor = tank_factor + gamma

    print("note: phase_noise_dbc is a Leeson estimate from .ac, .noise and a transient, not a periodic noise analysis")
    bench.report("phase_noise_dbc", leeson_dbc(OFFSET, f_run, q, rp, amplitude, noise_factor, temp_k))
    bench.report("tank_q", q)
    bench.report("rp_ohm", rp)
    bench.report("noise_factor", noise_factor)
    bench.report("tank_noise_factor", tank_factor)
    bench.report("pair_gamma", gamma)
    bench.report("f0_ghz", f_run / 1e9)
    bench.report("amplitude_vpk", amplitude)


if __name__ == "__main__":
    bench.main(body)
