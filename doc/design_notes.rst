Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that went in. Figures are
schematic unless an entry says otherwise.

Capacitor bank
--------------

Bank step short of its budget
   The first unit (4.4 um MIM plates, 16 um switch) gave a step of 11.3 fF against 13.8 fF. The off-state
   capacitance of a unit is subtracted from its on-state value, so the step is smaller than the series value of
   the two MIM plates. The plates grew to 4.96 um, which gives 13.82 fF at typical.

Off units loading the tank
   With 10 kohm of rppd bottom-plate bias an off unit had a Q of about 8 at 10 GHz, and the bank's Q at code 1
   fell to 11. The bias resistors are now about 31 kohm (0.5 by 60 um), which raises an off unit's Q to about 25
   for 0.7 fF more parasitic capacitance.

Long-channel drivers leaking more
   Driver and gating NMOS at L = 0.5 um leaked 72 nA in power-down at the fast corner. In this PDK a short
   sg13_lv NMOS leaks less than a long one at 85 C (0.5 against 7.3 nA each here). The NMOS are now 0.3/0.13 um
   and the PMOS stay at L = 0.5 um, which gives 11.4 nA for the whole bank at fast.

Switch width
   The switch trades on-state Q against off-state capacitance. A 16 um switch gave Q = 21.6 with 4.4 fF off, and
   20 um in four fingers gives Q = 26.6 with 5.0 fF off at typical, which we kept.

Floating enable stack in power-down
   In power-down the middle node of each enable NOR floated whenever its code bit was low. The PD PMOS now sits
   at the top of the stack, with an NMOS that pulls the middle node down in power-down. The bank leaks 12.2 nA
   at code 0 and 10.7 nA at code 7 at fast (block bench, transient).

Bench traps
   A parameter named ``ln`` breaks ngspice, because it is a function name. A one-point .ac result is a scalar,
   so it is read with real() and no index.

Varactor
--------

Step moved by the gate bias
   With the gates at ground, the large-signal C-V midpoint fell to 0.27 V at fast and adjacent codes
   overlapped by only 16.5%. The gates now sit at VDD/8 (0.15 V at typical), which moves the midpoint to 0.45 to
   0.56 V over typical, slow, fast, slow and hot, and fast and cold at 1.08 V (block bench). From the block
   bench's large-signal curves the overlap estimate is 33% at fast and 41% at typical. Each gate has a divider
   of its own, about 5 kohm seen from the gate, so a VT step still settles with the old 2.2 ns time constant.
   A shared divider behind series resistors would have needed several times its 52 uA for the same settling.

Phase-noise estimate
--------------------

Negative conductance hiding the tank loss
   At the macro's own DC point the pairs carry the tail current, so .ac sees their negative conductance and
   the tank loss disappears from the impedance. The noise bench therefore works on a copy of the resonator with
   the pairs held off, and adds the pairs' channel noise through a gamma taken from .noise on one NMOS and one
   PMOS biased at half the tail current.

Resonator ringing high
   The held-off resonator rings about 4% above the running frequency, because the pairs' capacitance in
   conduction is missing. Rp and Q are taken at the transient's frequency, with that capacitance added as a
   lossless one.

Varactor gate noise
   The PSP model gives the varactor induced gate noise (about half of the tank noise) with no matching loss in
   .ac, so the tank's own noise factor reads about 2. We kept it, so the estimate leans up to 3 dB high.

ngspice traps in the noise bench
   A save list before .noise left the noise plots empty, so nothing is saved until the transient. After noise
   the current plot holds the integrated result, so the spectra are read after setplot. Running the transient
   with the resonator copy in the circuit cost a third more time, so the copy sits inside an .if that is
   switched off before the transient.

Core, tail and gate bias
------------------------

Tail current 1.6 times too high
   The tail reference rppd was sized for a 0.5 um width but placed at 1 um. It was resized for the intended
   current.

No start in a symmetric deck
   The harness is exactly symmetric and ngspice devices make no noise in transient, so the tank never left its
   balanced state. Benches now start the oscillation with a small current into the tank (a kick in the block
   harness, a seeded random current of thermal-noise size in the wake bench).

VBP slewing from VDD
   VBP left VDD at about 10 V/us, so the tank was still at 0 V when the oscillation should have started. At wake
   one amplifier input is cut off and the other tail alone pulls VBP down, so the tails went up to 40 uA a side.

Weak gain during precharge
   The antiphase gates were tied to one start node through two switch resistances, which shorts the gate
   swing. The precharge switches are now small (1 um) transmission gates. The start gain is still weak at the
   slow corner.

Code 7 amplitude and tail headroom
   At code 7 the amplitude collapsed to 0.41 V with the tail in triode at 0.1 V. The tail units were widened
   three times (36/1 um) to lower their saturation voltage.

Amplitude short at the planned current
   At 0.55 to 0.85 mA the core runs nearer class AB than planned and the amplitude fell short of 0.6 V. The unit
   current was raised 1.25 times. At the planned 43 uA a unit, code 7 gave 0.39 V.

Compensation zero
   An RC zero in the loop's compensation (2 pF with 10 kohm) lowered the margin to 7.6 deg, so the loop went back
   to a plain 1 pF at VBP.

Device vectors lost
   Device vectors saved before a reset are dropped, so the conduction bench saw constant device data. The saves
   now follow the reset. linearize drops them too, so the post scripts resample onto an even grid themselves.

Amplitude and triode in the whole circuit
   With the real bank and varactor the tank swung 0.78 to 0.90 V and the core went into triode with a
   saturation margin of -0.22 V. The tail came down to 10 units and the loop's reference moved to 0.514 VDD,
   which gives 0.53 to 0.57 V across the band at typical with the margin at zero.

Common-mode loop unstable in oscillation
   Measured in oscillation, the loop gain sat near unity at about -180 deg from 10 to 30 MHz, and doubling the
   amplifier's degeneration did not clean it up. 32 kohm of rppd in series with the 1 pF at VBP puts a zero
   near 5 MHz, which gives about 77 deg at about 17 MHz.

Offset of the loop amplifier
   The amplifier holds the tank 40 to 60 mV above its reference, so the reference was set lower to put the
   tank where both pairs keep their saturation margin.

Smaller coupling capacitors
   Coupling capacitors of 6 and 7 um stopped codes 3 and 7 from starting at typical, so they stayed at 7.4 and
   8.5 um.

Start-up at the slow corner
   At ss, 1.08 V and 0 C the supply-referenced tail reference gives about 0.68 of its typical current, and the
   tail node falls to 0.04 to 0.06 V, so the mirror leaves saturation and code 7 never starts. Raising VBN made it
   worse. A tail leg switched on by PRE started code 7, but the oscillation died when PRE fell. This is open: the
   tail needs a reference that holds its current at slow.

Attempts at the slow corner
   Three rounds tried to make code 7 start and hold 0.3 V at ss, 1.08 V, at 0 and 85 C. These are the
   recorded attempts for the amplitude row, all on the schematic of the whole circuit.

   1. A 20-unit tail from the supply-referenced reference (first cut): code 7 did not start at slow.
   2. A 10-unit tail with the loop's reference at 0.514 VDD (the landed design): code 7 gives no oscillation at
      0 or 85 C, and code 0 reaches 0.225 V at 0 C and 0.122 V at 85 C.
   3. A tail reference set by a threshold across a resistor, with the code legs on a diode of their own and a
      matching bias cell for VBN and the loop amplifier: code 7 gives 0.502 V at 0 C but 0.013 V at 85 C, where
      the reference current falls about 24% and the start during PRE is limited by current. With larger gate
      coupling capacitors on top, code 7 reached 0.400 V at 85 C, but at typical the amplitude rose to 0.68 V
      and the core went 103 mV into triode. Both variants also raised the power-down current of the core, tail
      and bias at fast from 0.54 uA to between 1.3 and 3.0 uA. Neither was landed.

   The next step is that threshold-referenced tail with a start leg switched on by PRE, and its power-down
   leakage found and removed first.

Bench traps in the loop measurement
   In an ngspice control block, ``if $injection eq voltage`` read ``voltage`` as a vector and voided the run, so
   the injection is chosen by a numeric loop. After a reset, d_cosim came back with no co-simulator ports, so
   a deck that wakes twice does it in one transient with a PD pulse between the two wake-ups.

Loops and the drawn core
------------------------

Amplitude short of its target at slow
   The amplitude loop steers the tail reference between a minimum and a maximum leg. In the whole-macro
   harness (benches/blocks/core_osc.sp, schematic, code 3, VT 0.6 V, PRE released 45 ns after PD) it held
   0.432 V at typical and 0.502 V at fast, settled 77 and 65 ns after PD, but only 0.321 V at slow, where the
   maximum leg runs out. At the maximum the start margin at code 7 reads 1.60 at slow and 0 C and 1.52 at
   85 C (start_margin bench, schematic core_open), just over its row of 1.5.

Detector gates loaded by their wiring
   The first drawn core ran at 9.14 GHz (typical) to 9.25 GHz (fast) with 0.85 V of tank swing, against
   9.98 GHz and 0.45 V for the schematic, in the core bench (signoff/vco_core.toml). The detector's 2.6 um
   coupling plates sat in the tank strip while their followers sat in the amplitude loop's rows, so each
   follower gate carried 78 to 115 fF of wire against about 10 fF of coupling: the detector saw a tenth of the
   swing and the loop stayed at its maximum current. The followers and their bias resistors now sit beside the
   plates (8 to 11 fF a gate), and the plates grew to 5 um so that what wiring is left divides the swing by
   about 0.76 instead of 0.49. The target divider moved up by 12 mV to match. The extracted core then held
   0.44 V at typical.

Tank frequency 7% low after extraction
   With the detector mended, the extracted core still ran 7.3% below the schematic at the same swing (9.22
   against 9.95 GHz at 0.86 V, a 90 ns run of the core bench at typical). The core's gate nets carry about
   14 fF of wiring each behind 12 and 13 um coupling capacitors, and the tank lines about 25 fF a side against
   the 8 fF of the schematic's estimate: about 36 fF across the tank in all, as much as the band placement
   capacitors. Those were taken out of the bank. The extracted core then gives 9.81, 9.67 and 10.01 GHz at
   typical, slow and fast (core bench, code 3, VT 0.6 V), and the schematic alone runs about 7% high.

Extracted netlist twice as slow
   Magic couples almost every pair of the core's 145 nets, 2,608 capacitors after merging, most of them
   hundredths of a femtofarad. That dense matrix took 4.2 s of CPU a simulated nanosecond in the core bench
   against 2.2 s for the schematic. The project's extraction (layout/merge_fingers.py) now moves couplings
   under 0.5 fF to ground at both nets, as extractors do with a coupling threshold, keeping each net's whole
   capacitance; about 650 capacitors are left and a 90 ns run took 2.1 s a nanosecond against 1.9 s for the
   schematic.

Device probes lost in extraction
   The conduction bench probes the core devices by name, and the extracted netlist renumbers them, so it runs
   core_open, the schematic blocks with every loop joined, and says so. The stability, start-margin and
   power-down benches open the core at its loops and supplies and run core_open for the same reason.

Amplitude loop slow to settle at slow
   In the first CI run of the drawn core the wake at slow settled 142 ns after PD and its ripple read 7.1%
   against 5%, and the band-end amplitude drifted 1.6 to 2.2% within its windows against 1%. These are the
   attempts at the ripple row at slow:

   1. The loop as landed: settled at 141.8 ns, ripple 7.13%, final amplitude 0.383 V (wake bench, extracted
      core, first CI run).
   2. A switch holding the error amplifier's output at its mirror level during PRE, since a probed run had
      shown it winding up to 0.73 V: settled at 143.2 ns, ripple 7.63% (same bench), so the switch was taken
      out again.
   3. A probed run of core_osc at slow (schematic, code 3, VT 0.6 V) showed the loop tracking its own target
      as that crept up: v1 of the target divider fell by some 50 mV at the end of precharge and took 60 ns to
      come back. The tank's common mode drops by some 0.8 V there and reaches v0 through the detector's
      coupling plates and bias resistors, and the divider, at 4 uA, recovered with a time constant of about
      10 ns. At four times the current, through resistors a quarter as long, core_osc settled 79 ns after PD
      instead of 103 ns.

   What is left of the ripple at slow is the step that READY makes: when the drivers start, the envelope
   rises by about 4.7% within a nanosecond (core_osc at slow, schematic) and the loop brings it back over
   some 30 ns. A faster loop (Miller capacitor 10 x 10 um) settled core_osc in 75 ns but would cross over
   near 35 MHz, where the amplitude loop's phase is already near -150 deg at code 7, so it was not taken.

Band-end amplitude read before the loop settled
   The amplitude bench reads codes 0 and 7 at VT 1.0 V after a wake and at VT 0.2 V after a VT step, and its
   drift row asks for the envelope to move by at most 1% within a window. These were the readings at slow,
   0 and 85 C (extracted core):

   1. Windows 60 ns after PRE and 60 ns after the step: 1.6 to 2.2% (first CI run of the drawn core).
   2. Windows 140 ns after PRE and 60 ns after the step, taken as five of the loop's time constants of
      12 ns: 1.005 and 1.71% (fresh-clone run of the landed drawing).
   3. The same windows with the faster target divider: 1.19 and 1.74% (fresh-clone run of the band-switch
      work).

   The envelope of that third run shows why: at 85 C, code 0, it still fell by 2% in 4 ns at 170 ns, and
   after the VT step it decayed with a time constant of about 22 ns, not 12 ns, so the windows opened after
   under three time constants. The windows now open 204 ns after PRE and 104 ns after the step, and the
   drift reads 0.136% at 0 C and 0.169% at 85 C, with code 7 holding 0.394 and 0.397 V (signoff sim of the
   amplitude bench at slow, extracted core). The run grew from 242 to 350 ns.

Amplitude drift within a tuning point at slow
   The project's row asks each tuning point's envelope to move by at most 1% within its 2 ns window, so that
   the coverage rows read a settled oscillator. Readings (typical / slow / fast, extracted core):

   1. First CI run of the drawn core: 2.92 / 1.71 / 3.65%, each point read 8 to 10 ns after its VT step while
      the amplitude loop still restored the envelope.
   2. Fresh-clone run of the band-switch work (code legs switched at their drains, plate pull-downs, codes
      counted from 90 ns): 0.73% at typical and 0.33% at fast; slow gave no value, the run having stopped at
      the last code change.
   3. Fresh-clone run with the tune bench's breakpoints mended: 0.82 / 1.51 / 0.29%. At slow every point but
      one stays within 0.65%; the one is code 4 at VT 0.2 V, the first point after the switch from code 3,
      read 20 ns after it, and its frequency holds within 0.0005%.
   4. VT swept up at even codes and down at odd ones, so that a code changes with VT held and not together
      with a 0.8 V fall: 1.30% at slow, still at the first point of code 4 (signoff sim of the tune bench at
      slow). So most of the drift comes from the band switch that turns every bank bit.
   5. The same sweep with each code's first point read 32 ns after its switch instead of 20: 0.64% at slow,
      the worst point now inside code 0's sweep (signoff sim at slow). The longer settle adds 96 ns to
      each tune run (826 to 922 ns), about a ninth of its time.
   6. Fresh-clone run of the power-down switches drawn at the ends of the generic rows, at the 4 ps step:
      0.34 / 0.63 / 0.39%, the worst at slow inside code 0's sweep again. The row judges the three corners,
      not the five mismatch samples; in that run sample 2 read 1.06% at code 0's first point, the first
      reading after the wake, where its amplitude (0.72 V) was still falling towards about 0.60 V.

   The amplitude loop's time constant at slow is about 22 ns (band-end amplitude bench), which is why 12 ns
   more settle were needed at the hardest switch. The row is met.

Loop gain reading unity
   In the first CI run of the drawn core the stability bench read the common-mode and tail loops at
   |T| = 1.00 and a phase of 180 deg at their two lowest tones at every corner, and found no unity crossing for
   the amplitude loop. Two faults of the measurement stood behind it. The tones were 3 MHz apart in a 100 ns
   window, so the joint fit was nearly singular, and the small difference left between the injected and the
   reference runs came out as phasors of 50 to 370 mV at the lowest tones, equal on both sides of each break.
   With tones on the window's own grid (whole cycles), the voltage return ratio of the common-mode loop then
   rose with frequency (2.6 at 30 MHz, 15.7 at 60 MHz), because the amplifier behind VBP is not stiff against
   the gate resistors that it drives. The bench now injects a voltage in one run and a current in another at
   every break, subtracts the run without injection from each, and combines the two return ratios. A cubic
   fitted for the drift took up part of the one-cycle tone and moved its phase by some 60 deg, so only an
   offset and a slope are fitted. The first reading at typical on a 100 ns window put the common-mode and
   tail crossovers below their lowest tones, so the windows grew to 150 ns, with tones down to 6.7 MHz.

Band switching stopped the oscillation
   The tune bench's envelope fell to about 0.05 V for some 8 ns at every code change that toggles several
   bits (3 to 4 most), and took 30 ns to settle again. Runs of code_step (core_osc with CODE stepped from 3 to
   4 at 150 ns, schematic) showed two causes. Turning a tail leg on connected its gate, up to 650 fF, to
   tailref, which dipped by 30 mV and cut the tail current by about half. A bank unit turning on stayed lossy
   for some 2 ns while its plates fell from VDD through their 31 kohm bias resistors, and its gate driver's
   PMOS (0.5/0.5 um) raised the gate slowly. The legs now keep their gates on tailref and switch their
   drains, but that alone still stopped the oscillation for 4 ns at typical, and so did the bank repairs
   without it. With both, one 1 um pull-down a unit and XM4 at 3/0.5 um, the envelope at slow dipped to
   0.16 V for about 2 ns and came back within 6 ns, where the bank repairs alone had left it stopped for
   6 ns. The first layout of the pull-downs (two a unit) put them in the generic rows, which added about
   100 fF of wiring to every plate and moved the extracted core 1.8% down at slow; the one pull-down now sits
   beside its switch in the tank strip.

Tune bench aborting at the last code change
   In the first fresh-clone run of this drawing, the tune bench stopped at 734 ns at slow and in four of its
   five mismatch samples, with ngspice reporting a timestep too small at the supply's branch. That is the
   change from code 6 to code 7, where the VT staircase also falls from 1.0 to 0.2 V. Code edges of 0.5 ns
   instead of 0.1 ns made every tune run stop at the same point, and so did gear integration and code edges
   moved 0.5 ns after the VT fall (slow, each a full run), so the stop came with the VT fall and not with the
   code edge. The last step before the stop, 1.32e-24 s, is a tenth of one rounding step of a double at
   734 ns (2^-73 s, 1.06e-22 s) cut by eight: the staircase was seven pulse sources stacked in series, whose
   falls meet at the end of every code but are each computed from a delay, an edge and a width of their own,
   and at 734 ns they landed one rounding step apart, so the simulator set a step of a tenth of that gap and
   could not converge in it. The staircase is now one source that repeats every code period, and the code
   bits change 0.5 ns after the VT fall and 10 ps apart, so no two sources put a breakpoint on the same
   instant. The circuit was not changed. In the fresh-clone sign-off run that followed, every tune run went
   through: slow, fast, typical and its five samples.

Power read before the loop settled
   The power bench read its window 32 to 46 ns after PRE, while the amplitude loop was still bringing the tank
   down from its overshoot after the start, and gave 4.502 mW at typical against 4.5 mW. It now reads 70 to 86
   ns after PRE.

VT pin check reading the carrier
   Three of the five mismatch samples of the tune bench failed at their first point, with the VT pin 1.05 to
   1.44 mV off 0.2 V, while its mean over the window was 0.02 mV off (sample 2, first CI run of the drawn
   core). The varactor couples a ripple of about 1.5 mV at the carrier's second harmonic into the pin's 0.5 pF,
   and the check took the largest sample. The tune and amplitude posts now hold each 0.2 ns mean of the pin
   (two carrier periods) within 1 mV, which still fails a step that has not settled.

VT points too short for the varactor's gate bias
   With the carrier taken out, every tune run still failed at its second point, with the pin 3.1 to 4.2 mV off
   0.35 V when the window opened 2.5 ns after the step. The varactor gates are biased through dividers of
   about 5 kohm and 2.2 ns, so a VT step charges the channel into the gates and the gates back through the
   pin's 1 kohm. At 8 ns a point, a tune run at fast still read 1.2 to 1.4 mV at every code's last point,
   after the 0.15 V step to 1.0 V, the pin error decaying with a time constant of about 2.4 ns; the points now
   hold 10 ns each, which puts that point near 0.8 mV when its window opens. Faster gate bias would cost about
   180 uW, which the active-power row has no room for.

Bench traps in the drawn core
   The tune bench began counting codes 50 ns after PD, while the wake was still bringing the envelope down
   from its start, so code 0's first points read drifts of 1.3 to 2.9%; the count now starts at 90 ns.
   A planted fault that swapped two node names in the core also moved a coupling capacitor to the other tank
   line in the drawn core, whose strip places the capacitors by line, so the fault's build failed LVS before any
   row could catch it. The fault's build now makes only core_open, which the start-margin bench reads. The
   crossings target first ran the whole-macro harness with no code, VT or stop time and ngspice refused it;
   the target now gives code 7, VT 1.0 V and 255 ns.

Supplies held only by leakage in power-down
   The supplies behind the PD headers of the loop amplifiers and the detector (asup, fsup, csup, trsup and
   vsup) and the pbias mirror's source (pmir) had no switch of their own. With PD high every device on them
   is cut off, so only leakage set their level, and the pd bench could not see it because it reads the
   operating point, where a DC solution always finds the leakage balance. The pd_levels bench holds three
   copies of the whole macro in power-down for 2 us from different starting states. At slow each of these
   nodes kept the level it started from, a spread of 1.08 V (extracted core). Each node now has a switch
   driven by PD. fsup and trsup are pulled to ground. asup, csup and vsup are held at VDD, because pulled
   down their wide headers would hold the whole supply and leak 110, 140 and 90 nA at fast, and pmir is held
   at VDD so that its short switch holds the voltage and not the long mirror device, which leaked 130 nA at
   fast when pmir was pulled down (loops_pd block bench, schematic). The loop blocks now draw 74.5 nA in
   power-down at fast against 54.0 nA before, and the spread at slow is below 1 nV.

Loop tracks moved by the power-down switches
   Drawn with the six power-down switches sorted in among their blocks' devices, every device after them
   moved and the router laid every loop track anew. Code tracks ran 0.3 um beside the amplitude loop's
   integrator node and the replica detector, and tune_settled_amplitude read 1.16% at typical against its 1%
   (first fresh-clone run of the switches, code 6's first point). A lane of the code lines' own with 1 um of
   room (core 310.9 um tall) mended that point, but the next fresh-clone run read 1.18% at typical and 1.49%
   in a mismatch sample at code 4's first point. There the envelope fell to 0.34 V some 14 ns after the
   switch from code 3 and took 40 ns to come back (0.44 V and 25 ns on the drawing before the switches), and
   moving every code coupling, or the detector output's couplings to the tail, to ground in the extracted
   netlist left it at 1.07 to 1.17%: the kick came from the loop's tracks as a whole, not from one coupling.
   The six switches now sit at the ends of the generic rows, so the rest of the core keeps the placement of
   the drawing before them (208.3 x 223.9 um). Runs of the tune bench's own deck cut to one band switch at
   130 ns (extracted core, run by hand) read the first point after it at most 0.32% off (3 to 4 at slow),
   over the switches 1 to 2, 3 to 4 and 5 to 6 at the three corners and the five mismatch samples, and at
   most 0.27% over all seven switches at typical. The router still runs long tracks side by side in each
   channel, so a floorplan whose wires are written in the script remains the better cure.

Run time of the oscillator benches (open)
   The plan's budget is 450 CPU-minutes for a CI run, aiming at 250. The first fresh-clone sign-off runs of
   the drawn core took 584 and 589 CPU-minutes, with tune runs of 26 to 28 minutes and stability runs of 42
   to 47, and with the loops and the model about 750 (112 minutes on eight cores). Each oscillator run then
   stepped at a 2 ps limit (the typical tune run wrote 362,445 points over its 724 ns of output), took three
   Newton iterations a step, and spent 84% of its time evaluating devices: 231 PSP MOS, 52 rppd and 43 MIM in
   the macro with the merged core and its load. That is about 3.7 ms a step, or 1.9 CPU-seconds a simulated
   nanosecond. Three attempts, the first two on 30 to 40 ns of the typical tune run:

   1. KLU in place of Sparse: 78 against 86 s, about 10%, not taken.
   2. Newton tolerances (reltol 1e-3; abstol 1e-9 with vntol 1e-5; chgtol 1e-13 with abstol 1e-10):
      45,020 to 45,626 iterations for 15,009 steps in every set and 55.8 to 58.4 s, so the third iteration
      does not come from the tolerances. This ngspice is built without a predictor, which is what would
      save one.
   3. A 4 ps step limit with the trapezoidal rule's frequency error taken out (Integration method and step):
      the fresh-clone sign-off run of the power-down switches drawn at the ends of the rows took 75 minutes
      on eight cores and 430 CPU-minutes (GNU time), with tune runs of 16 to 17 minutes and stability runs
      of 27. A second such run of the same circuits, with the machine running slower, took 85 minutes and
      492 CPU-minutes. That is about the budget and over the aim, and two cores would take 215 to 245
      minutes.

   The runs are as long as their rows need. A tuning point holds 10 ns for the VT pin (VT points too short
   for the varactor's gate bias), so eight points and a 24 ns settle for each of eight codes after a 90 ns
   wake come to 922 ns, run at three corners and five samples. The stability bench runs 440 ns three times
   (voltage, current and reference) for two 150 ns windows whose lowest tone sits under the amplitude loop's
   10 MHz crossover at slow. The wake benches hold the specification's windows, and the amplitude bench opens
   its windows five loop time constants after each step. With the model bench and its planted fault, that is
   about 14,000 simulated nanoseconds in all. Shorter tune runs need a faster varactor gate bias (about
   180 uW more, which the active-power row has no room for) or fewer tuning points, which the held-point
   comparison would have to clear first.

Output buffer
-------------

Stage 1 tail in triode
   The first buffer's stage 1 tail had 0.13 V across it against a saturation voltage of 0.31 V, so its current
   was set by headroom and not by the mirror. The tail is now 360/0.75 um, mirrored 30:1 from the buffer's own
   reference, with the pair's gate bias tapped about 30 mV below the supply at slow. The tail keeps 57 mV of
   saturation margin at slow and 122 mV at typical (block bench).

Both outputs high after the wake
   Both outputs rose together to about 0.75 V for some 20 ns after PD fell, before any differential swing, and
   a divider could count runt edges. The drivers' PMOS sources are now opened by switches while READY is low,
   park NMOS hold the outputs low, and each NMOS gate's bias is held on a replica of its running level until
   READY. The outputs stay below 33 mV before READY, and the first 20 periods after READY reach 98 to 102% of
   the settled swing.

Swing short of half of VDD at slow
   The swing is capacitance-limited from 10 to 11.6 GHz, so it follows current, and the supply-referenced
   reference gives about two thirds of its typical current at slow. Three attempts within 2.0 mW reached at
   most 47.3% at slow and 10 GHz. The 1.1 kohm loads of the CML node added as much conductance as its
   capacitance, so PMOS bleeds beside the loads now carry about two thirds of the pair current and the rppd
   loads grew to about 2.5 kohm, which also holds the CML level near 0.69 V at every corner. With the larger
   tail the buffer takes 2.47 mW at typical and gives 52.7% of VDD at slow and 11.2 GHz (block bench, 0.405 V
   differential drive). The macro's active-power limit is 4.5 mW, so the buffer's share of the budget grew
   from 2.0 to 2.6 mW.

Fast swing lost with more current
   Once the tail current rose, the CML level fell at fast while the pair's gate bias followed the supply, so
   the pair went deep into triode and the swing fell to 45.7% at 11.6 GHz. The bleeds fixed that too (61.3%).

Bad start at slow
   The stage 2 PMOS bias settled in about 45 ns behind its coupling capacitors, and the held NMOS gates sat too
   low, so the first periods after READY were at 52 to 68% of the settled swing with both outputs up by 0.2 V.
   A 1:1 sink for the PMOS diode, 10 kohm bias resistors and a stronger replica gave 97.6%.

Parked level and park time
   The drivers' gate feedthrough at 10 GHz lifted the parked outputs to 52.6 mV against a 0.5 um park NMOS, so
   the park devices are 1.5 um in two fingers (30 mV). A short drain pull-up fed the outputs through drivers
   that were still on when PD rose, and parking took 2.2 ns at fast. A 1 um pull-up parks them in 0.5 ns.

Power-down current
   Stacking the source switches cut about 20 nA but left their drains and a driver node set only by leakage,
   so that was reverted. The switches open in power-down with their drains held at the supply by long
   pull-ups, and the buffer draws 90 nA at fast.

Crossings missed
   At slow and 85 C the swing is 45.9% at 11.2 GHz (52.6% at 10 GHz) with 18.7 mV of tail margin, and at fast
   and 85 C at 1.08 V the tail margin is 38.9 mV (block bench). The crossings run of the drawn core's landing
   (make crossings) read the same. The power budget then had no room for more current; with the power read
   once the amplitude loop settles it has about 0.67 mW, so more stage 1 current is the next step. The miss
   at slow and 85 C stands in the list of open items.

Sequencer
---------

Extra clock edge
   Gating the clock as ``refclk & ~pd`` made an extra rising edge when PD fell while REF was high, and READY came
   at about 169 ns. The gate is now ``refclk | pd``, which holds the clock high in power-down and gives READY at
   170 to 180 ns.

d_cosim vector order
   d_cosim puts the first node of a vector on its top bit, so REF and PD, and PRE and READY, came out swapped.
   The nodes are listed in reverse in the d_cosim instance.

Duplicated reset inverters
   Yosys made one PD inverter for each flip-flop's reset. Running opt before abc cut the netlist from 39 to 31
   cells.

Timestep too small
   The sequencer bench stopped at the slow corner with 'timestep too small' at 125 ns. It runs with gear
   integration and reltol = 1e-4, which is safe there because that bench has no LC tank.

READY a clock-to-output delay past 180 ns
   The first cut of the sequencer bench around the model judged READY against a window of 170 to 180 ns after
   PD. With PD falling exactly on a REF edge, the edge belongs to power-down and READY came at 180.11 ns, the
   0.11 ns being the clock-to-output delay through the bridges and kit buffers; any window one REF period
   wide misses one end of the phase spread by that delay. The bench now checks what the sequencer does, PRE
   on the 5th and READY on the 18th REF edge after PD falls, each within 1 ns of its edge, and READY against
   the specification's 200 ns. Its eight REF phases sit half a step off the edges, since a PD fall on an edge
   may be taken by either, and the planted fault with READY one count early fails at every wake (26 of 26).

Carrier of the model in the sequencer bench
   The model turns its resonator at the carrier, so a 10 GHz wake costs about 500 time steps a nanosecond
   and the whole sequencer bench would take some 30 CPU-minutes. The runs that judge only the sequence scale
   the model's coil by 1e6 in L and 1e3 in series loss, which brings the carrier to about 10 MHz and keeps
   the tank's Q and the envelope. The mid-code wake runs both ways, and a check holds their settling,
   envelope and frequency to each other.

Power benches
-------------

Print step capping the time step
   The power-down bench at a 10 ps print step took 3 min 42 s, because ngspice caps the time step at the print
   step. It prints at 1 ns with no step limit, which takes 23 s and gives the same current within 0.03%.

Sequencer cells in the oscillator's run
   The sequencer cells add about 370 devices at transistor level. In the oscillator's run at a 2 ps step a
   single band end took about 21 minutes. The active-power bench now runs the macro and the sequencer cells in
   separate runs of one deck and adds their powers. The cells alone need no step limit.

Integration method and step
   A probe oscillator of four sg13_lv devices read its frequency 0.13% low with gear integration at a 1 ps step
   and 0.03% low with trapezoidal integration at 1 ps, against trapezoidal integration at 0.25 ps. Trapezoidal
   integration at 2 ps reads 0.13% low, the same as gear at 1 ps, for half the CPU time. That is
   (2 pi f h)^2/12 at 10 GHz: the rule turns an oscillator's phase by 2 atan(pi f h) in a step h. The
   oscillator benches now run at a 4 ps step limit, and measure.trapezoidal_frequency solves for the
   circuit's frequency from the run's own steps in each window, so the correction holds where the step
   varies. On the drawn core at typical (core bench) the corrected frequency at 2, 3 and 4 ps was 9.807690,
   9.807673 and 9.807653 GHz, and the amplitude agreed within 0.02%. At 25 samples a cycle the linear
   interpolation of zero crossings moved a 1 ns window by about 0.01%, so frequency crossings are refined on
   the cubic through four samples. Conduction reads its duty and saturation margin sample by sample and
   keeps 2 ps, and so do the noise and model benches.

Tune points that drift
   The first tune bench read each VT point 2 ns after its VT step and found frequency drifting by up to 0.29%
   inside the window. A VT step couples into the varactor gates through the channel and then decays through
   their bias resistors, which were 21 kohm with about 370 fF on the gate (8 ns). They are now about 5 kohm, and
   every point settles for 4 ns before its 3 ns window.
