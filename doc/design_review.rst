Design review
=============

The plan was reviewed before any design work, against the specification and the locked rows, with concrete
cases worked through it by hand. Nothing was simulated in that review. A second reading of the plan added cases
S1 to S5, which we then checked on the circuits as built. Each row below gives the failing case, its severity,
what we changed and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A varactor whose gates sit on the tank's DC level with source and drain on VT steps near VT = 0.1 to
       0.3 V. Tuning is flat above 0.5 V, overlap falls to 9 to 22% at typical, and at slow the span drops
       below one bank step, so gaps break the covered span.
     - PMOS inversion-mode varactor with its gates AC-coupled through cap_cmim and held at ground through rppd,
       source, drain and well on VT. The step sits near VT = \|Vthp\| at every corner.
     - varactor block bench, tune at every corner, overlap_mismatch
   * - R2
     - high
     - A self-biased inverter as the first buffer stage sits at its trip point. At slow, Vthn + \|Vthp\| is
       about 1.14 V against 1.08 V, so the gain at 10 GHz falls below 1 and the divider sees too little swing.
     - The first stage is an AC-coupled NMOS CML pair with rppd loads. The second stage couples and biases the
       NMOS and PMOS gates of each inverter separately.
     - function row (wake) at every corner, buffer block bench
   * - R3
     - high
     - With a fixed VBP the tank's DC level is set by the PMOS output conductance alone, so 10 mV of VBP error
       moves it about 0.2 V and one pair enters triode.
     - A common-mode loop senses the tank through two large rppd and drives VBP.
     - cm_loop_stability at every corner, wake rows, conduction at typical
   * - R4
     - high
     - A fixed tail current against a tank resistance that falls 1.45 to 1.6 times from code 0 to code 7 puts
       code 0 in triode at typical or code 7 at 0.3 V at slow.
     - Tail legs switched by CODE raise the current about 1.5 times from code 0 to code 7.
     - amplitude at slow, 0 and 85 C; amplitude and saturation margin at codes 0 and 7, typical
   * - R5
     - medium
     - With the band centred at code 4 the mid point sits 1.2% above the lower edge of the function row, with
       less room than extraction takes.
     - The mid code is code 3 at VT 0.6 V, placed at 10.0 GHz, and the bank step and fixed capacitance follow.
     - function_typical (wake at typical)
   * - R6
     - medium
     - A varactor span of 1.5 bank steps at typical shrinks to 1.31 at slow, leaving about 3% of overlap for
       mismatch and interpolation.
     - Varactor span of at least 1.7 steps at typical.
     - tune at slow, overlap_mismatch
   * - R7
     - medium
     - Tune points of 20 ns at 1 ps steps and a power-down bench at 1 ps steps push CI past 30 minutes.
     - Short tune points from settled bias, static pins through resistors, the power-down bench without a maximum
       step, and a CPU budget for every bench.
     - CPU time of every bench, recorded at each landing
   * - R8
     - medium
     - Resonating L alone against DC-point capacitances leaves the model 1 to 1.2% off, against a 1% row.
     - The model resonates the coil's admittance at frequency and takes the core and buffer capacitance at their
       class-C amplitude.
     - model_agreement (not built yet, listed in signoff/pending)
   * - S1
     - high
     - During precharge all four gates sit at fixed start levels, so the common-mode loop has no hold on the
       tank's DC level and the tank drifts into triode at codes 0 and 7, while a wake bench at code 3 alone
       still passes.
     - While PRE is high the PMOS gates follow VBP, the loop's output, through transmission gates, so the loop
       keeps its hold on the tank's DC level while the NMOS gates sit at their start level.
     - wake at code 3 and wake_ends at codes 0 and 7, with the project's rows for the band ends
   * - S2
     - high
     - The loop's phase margin from .ac at the DC point, where the core is cut off, reads far too high.
     - The stability bench breaks the loop at VBP in the bench and finds the loop gain in settled oscillation
       from tones of 10 to 60 MHz injected as a voltage and as a current, at codes 0 and 7. The margin found
       that way was poor, and a 32 kohm zero resistor at VBP's capacitor restored it.
     - cm_loop_stability
   * - S3
     - medium
     - Overlap as VT length on the lower code's curve alone passes codes whose frequency ranges barely touch.
     - The overlap figure is the least of three shares: VT length on each of the two codes' curves over 0.8 V,
       and the shared frequency range over the wider code's span.
     - tune (overlap_pct), tests of the overlap measure
   * - S4
     - medium
     - Tune and amplitude points of 12 ns from a seeded tank read a state whose bias has not settled.
     - The tune bench wakes the macro through its own precharge, and every code settles for 16 ns and every VT
       point for 4 ns before it is read. A point whose frequency still drifts by more than 0.05%, or its
       amplitude by more than 1%, within its window fails one of the project's rows.
     - tune_settled_frequency, tune_settled_amplitude
   * - S5
     - medium
     - Nothing checks that the core stays out of triode at typical.
     - The conduction bench records each core device's smallest saturation margin while it conducts, at codes
       0, 3 and 7.
     - the project's saturation-margin row on the conduction bench
