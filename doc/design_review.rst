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
     - model_agreement at every corner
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

Review of the first circuit
---------------------------

The first circuit (schematic with estimated wire loads) was reviewed by reading every netlist, bench, post script
and test, and by operating points and short transients of its blocks at the three corners. F1 to F4 changed the
plan. The rest are repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - At ss, 1.08 V, 0 and 85 C code 7 never starts. The VBN replica runs at about six times the core's current
       density, so after PRE the tail node sits at 0.04 to 0.09 V against a saturation voltage of 0.12 to
       0.16 V, and the supply-referenced reference gives about 0.7 of its typical current at slow. The start
       margin at code 7 is 0.82 to 0.91 at slow.
     - A tail-voltage loop sets VBN (dynamic class-C bias), an amplitude loop sets the tail current and sits
       at its maximum with no oscillation, and the start margin must be at least 1.5 at every corner.
     - amplitude at slow, 0 and 85 C; start_margin and start_margin_slow; tail_loop_stability; wake at slow
   * - F2
     - high
     - The core conducts about 90% of the period at typical with +10 mV of saturation margin, near class AB.
     - The tail-voltage loop lowers VBN below threshold as the amplitude grows, and the amplitude loop holds
       about 0.45 V differential peak.
     - conduction (saturation margin and the stretch duty row) at codes 0, 3 and 7
   * - F3
     - medium
     - The common-mode loop read -68 deg at fast, because VBP drifts for 50 ns after the wake and a lock-in that
       removes only the mean puts that ramp into every tone. It also took the first unity crossing, not the
       worst.
     - Every break is read in one run with a voltage in series and one with a current into it, a run without
       tones is subtracted from both before the lock-in, and the two return ratios are combined into the loop
       gain. The tones fit whole cycles into each window, each loop has a tone below its crossover, the worst
       crossing is taken, and no crossing is a failure.
     - stability at every corner; tests of the lock-in and of the margin
   * - F4
     - medium
     - Overlap is 16.5% at fast, because the varactor's C-V midpoint falls to 0.27 V there.
     - The varactor gates are biased at about 0.15 V from a divider that is cut in power-down, and the band
       placement capacitor is re-tuned.
     - overlap at every corner and overlap_mismatch
   * - F5
     - medium
     - Tune points read 7 ns after their VT step still drift, and 0.2 V steps miss the bend of the curve, so
       linear interpolation is off by up to 0.46%.
     - Eight VT points, 0.1 V apart across the C-V step, read after the pin has settled, with monotone
       (PCHIP) interpolation between them.
     - tune; tests of the interpolation against exact curves; a one-off comparison with held points
   * - F6
     - medium
     - The amplitude bench reads 1.9 ns after its VT step and drops the drift figure.
     - Each point is read once the amplitude loop has settled, and its drift is held by a row.
     - amplitude_settled
   * - F7
     - medium
     - Estimated wire loads cover only the tank bus and the outputs, while start-up is marginal.
     - Estimated cparasitic loads on every net between the core's blocks (core_wires) until the core is drawn.
     - every bench of the schematic
   * - F8
     - medium
     - The buffer's stage 1 tail has 0.127 V across it against a saturation voltage of 0.308 V, so its current
       is set by headroom.
     - The stage 1 tail keeps its saturation margin at slow. The buffer lies outside the drawn core, so it
       keeps a supply-referenced reference of its own of the same kind as the core's.
     - function and function_ends at every corner; buffer block bench at the crossings
   * - F9
     - medium
     - Power-down current is 0.92 uA at fast, and several nodes float in power-down, so a re-wake after a short
       PD pulse is not a cold start.
     - Every node has a power-down switch of its own, and the tank is parked at the rail that leaks least.
     - powerdown_current with the current split by block; powerdown_levels at slow; wake_ends with its PD
       re-wake
   * - F10
     - medium
     - Both outputs rise together to about 0.75 V for about 20 ns after PD falls, so a divider could count
       runt edges.
     - OUTP and OUTN stay parked low until READY rises.
     - parked_before_ready and parked_before_ready_ends
   * - F11
     - low
     - The core harness stands a G source and a plain capacitor in for the bank and varactor.
     - The harness instantiates the real bank and varactor.
     - core block bench
   * - F12
     - low
     - Tests pick a worst in one order only, some measurements have no bad-input test, two comments disagree
       with the netlist, a pending reason overstated the attempts, and the sequencer's outputs are unknown with
       PD low at power-up.
     - Tests in both orders and for bad input, comments and pending reasons true to the netlist and the runs,
       and the pin rule that VDD ramps with PD high.
     - tests; pin table of the datasheet

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A tail sized for class B drives the pairs into triode at 40% conduction, since the fundamental is about
       1.7 times the tail current.
     - The amplitude loop sets the tail current for the target amplitude (this replaced the class-C tail and
       start leg first proposed).
     - conduction; amplitude; start_margin
   * - P2
     - high
     - PRE forcing both loop outputs to presets biases the core open-loop during the start and winds the
       amplifiers up.
     - Both loops stay closed through PRE, which only switches each loop's output onto its gates past the
       rppd.
     - stability; wake and wake_ends at every corner
   * - P3
     - high
     - Coupling capacitors at three times the gate capacitance and wide devices take most of the 200 fF at code
       0 and pull the top of the band below 10.4 GHz at slow.
     - The start gain comes from the amplitude loop's current, each block has a capacitance share at code 0,
       and the coupling divider is (Cc - Cgd) / (Cc + Cgg) of at least 0.65.
     - coverage_high at every corner; start_margin
   * - P4
     - high
     - 10 pF on VT in the sweeps leaves each point a third settled, so tuning is read at the wrong VT.
     - 10 pF only where VT is static. The sweeps keep 1 kohm with 0.5 pF, and a point whose pin is more than
       1 mV off fails.
     - tune; amplitude; tests of the pin check
   * - P5
     - medium
     - The bench table added up to about 40 minutes of CI on eight cores.
     - One stability bench for all loops, mismatch samples only on tune, faults on short benches.
     - CPU time of every bench in each closing note

Checks of the revised plan by simulation
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - With the tail cut for class C and a start leg during PRE, the core died after PRE at every corner,
       because the state with no oscillation is stable.
     - An amplitude loop at its maximum current with no oscillation, so no dead state exists.
     - amplitude at slow; wake and wake_ends; amplitude_loop_stability; start_margin
   * - C2
     - high
     - The common-mode loop woke too slowly at slow, so the core had not started when PRE fell.
     - The loop amplifier runs about twice its first current, and the loops reach their levels within PRE.
     - wake at slow; the loop-wake budget
   * - C3
     - medium
     - At 0.5 V the NMOS pair went 66 mV into triode at typical and conducted 68% of the period.
     - Target 0.45 V, NMOS pair widened within its share, tank DC level re-centred.
     - saturation_margin; conduction
   * - C4
     - medium
     - A tail-voltage loop near 100 MHz rang the envelope after PRE at slow.
     - Crossovers kept apart: tail-voltage loop near 30 MHz, amplitude loop near 12 MHz.
     - tail_loop_stability and amplitude_loop_stability; ripple rows
   * - C5
     - medium
     - The 0.45 V target alone left the NMOS pair 31 mV into triode at typical, code 7.
     - The tank's DC level raised about 60 mV (common-mode reference about 0.564 of VDD).
     - saturation_margin; amplitude and wake at slow

Review of the final plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - Power-down current was 0.92 of 1 uA before the new blocks, each of which adds sinks with most of VDD
       across them.
     - A budget itemised by block, a short off switch in series with every device that holds voltage in
       power-down, the target divider gated, the loop parked at its maximum through an opened switch.
     - powerdown_current, printed by block
   * - Q2
     - high
     - Three stability benches and the rest of the table came to about 51 minutes on eight cores.
     - One stability bench for all three loops, each on tones of its own, both codes after one wake. It
       runs three times (voltage injected, current injected, neither), because neither return ratio alone
       is the loop gain at these breaks. Not met: the last two fresh-clone sign-off runs took 75 and
       85 minutes on eight cores and 430 and 492 CPU-minutes at the 4 ps step, with single runs of up to 29
       minutes, about the budget of 450 CPU-minutes and over the aim of 250, and the runs are as long as
       their rows need (design notes, Run time of the oscillator benches).
     - CPU time of every bench and the CI wall time in each closing note
   * - Q3
     - medium
     - After a VT step the amplitude loop restores the envelope with a 13 ns time constant, so a window 4 to
       8 ns after the step drifts 1.3%.
     - The amplitude bench reads each point five loop time constants after its step, as measured at its
       slowest corner (about 22 ns at slow and 85 C, so 104 ns), and its drift is a row.
     - amplitude_settled; tune_settled_amplitude
   * - Q4
     - medium
     - .noise at the operating point sees the loop at its maximum, so no loop noise reaches the tail.
     - Not done yet: the estimate holds the tank's and the conducting pairs' noise, and the loops' noise term
       through the detector's gain and a measured df/dA is still to come (listed in signoff/pending).
     - noise (stretch)
   * - Q5
     - low
     - The loop-wake budget asked for VBN at its final value by the end of PRE, which it only reaches after PRE.
     - End-of-PRE targets are the no-oscillation levels of the start_margin operating point.
     - wake and wake_ends
