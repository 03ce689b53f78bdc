"""Start margin: the pairs' negative conductance against the tank loss at resonance, codes 0 and 7."""

import numpy as np

from squall_tank import bench, measure

CODES = (0, 7)
COLUMNS = ["frequency", "tank_re", "tank_im", "core_re", "core_im"]


def start_margin(frequency, tank, core, drive=1.0):
    """Margin and resonance (Hz) from the tank voltage and the current into the core for a drive current.

    The core's admittance is the current into it over the tank voltage, the rest's is what is left of the drive.
    At the frequency where the total admittance turns from inductive to capacitive, the margin is the core's
    negative conductance over the rest's loss.
    """
    if np.any(tank == 0):
        raise measure.MeasureError("the tank voltage is zero at some frequency")
    total = drive / tank
    core_admittance = core / tank
    rest = total - core_admittance
    turns = np.nonzero((total.imag[:-1] < 0.0) & (total.imag[1:] >= 0.0))[0]
    if turns.size != 1:
        raise measure.MeasureError(f"the tank resonates {turns.size} times in the sweep, once expected")
    k = turns[0]
    share = -total.imag[k] / (total.imag[k + 1] - total.imag[k])
    resonance = frequency[k] + share * (frequency[k + 1] - frequency[k])
    loss = np.interp(resonance, frequency, rest.real)
    gain = -np.interp(resonance, frequency, core_admittance.real)
    if loss <= 0.0:
        raise measure.MeasureError("the tank without the core shows no loss")
    return gain / loss, resonance


def body():
    folder = bench.run_folder()
    margins = []
    for code in CODES:
        table = measure.read_table(folder / f"start_code{code}.txt", COLUMNS)
        margin, resonance = start_margin(table["frequency"], table["tank_re"] + 1j * table["tank_im"],
                                         table["core_re"] + 1j * table["core_im"])
        margins.append(margin)
        bench.report(f"margin_code{code}", margin)
        bench.report(f"resonance_ghz_code{code}", resonance / 1e9)
    bench.report("margin", min(margins))


if __name__ == "__main__":
    bench.main(body)
