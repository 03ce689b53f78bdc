Squall-tank datasheet
=====================

Squall-tank is a 10 GHz push-pull class-C LC VCO for the local oscillator PLL of a qubit-control chip, on
IHP SG13G2 with sg13_lv devices at 1.2 V. The PLL sets the band with CODE[2:0] and locks with VT. Between pulse
sequences the PLL's controller raises PD, which parks every node and the outputs low. When PD falls, the
sequencer counts 100 MHz REF cycles through precharge and release, and READY rises once the oscillator has
settled.

Operation
---------

The tank is a 1.0 nH differential coil (Q of 12 at 10 GHz, outside the drawn core) against the core's own
capacitance and wiring (about 36 fF across the tank in the drawn core), a 3-bit bank of seven equal units and a
PMOS inversion-mode varactor. The bank adds about 13.8 fF a unit, so frequency falls with code, and the varactor
adds capacitance as VT rises, so frequency falls with VT too (Kvco is negative).

The complementary cross-coupled pair is AC-coupled to its own gates through cap_cmim, so the gates can be biased
apart from the tank. Three loops hold the bias. An amplitude loop detects the tank's peak against a replica and
steers the tail mirror's reference current between a minimum and a maximum, so the swing stays near 0.45 V
across the band and the corners. A tail-voltage loop sets the NMOS gates (VBN) so that the tail node keeps its
headroom, and a common-mode loop sets the PMOS gates (VBP) so that the tank's DC level stays near 0.56 VDD.
In power-down every loop output has a level of its own, and the amplitude loop parks at its maximum current so
that the wake starts with the most gain.

A code change moves the band within a few nanoseconds. The tail mirror's code legs keep their gates on the
reference and switch their drains, so the reference never shares its charge with a leg's gate, and each bank
unit clamps one plate to ground as its switch turns on, which shortens the lossy part of the turn. The hardest
change, from code 3 to code 4, dips the envelope to 0.28 V at typical and 0.16 V at slow and brings it back
within 10% of its level 2.8 and 5.3 ns after the edge (code_step block bench, schematic, ``make code-step``).
The last few percent take longer: 20 to 30 ns after the edge the envelope at slow still sits 3.3% below its
level before the change, while the amplitude loop follows the new code's tail current.

Wake-up is sequenced. While PRE is high the precharge switches hold the four core gates at class-B start levels,
where the pair has full small-signal gain; the loops run during PRE, and PRE only switches their outputs onto
the gates. The sequencer synchronises PD to REF in two flip-flops, counts three cycles of precharge and releases
PRE, then counts thirteen more and raises READY, 170 to 180 ns after PD falls. After PRE falls, the gates relax
through their rppd bias resistors to the class-C levels set by the loops.

The output buffer is an AC-coupled NMOS CML pair followed by CMOS inverters whose NMOS and PMOS gates are biased
apart, so the two thresholds never stack against VDD. It drives the divider's CML input stage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - single supply and ground
   * - PD
     - input
     - CMOS
     - power-down, high is off, asynchronous to REF
   * - CODE[2:0]
     - input
     - CMOS
     - coarse code, frequency falls as the code rises
   * - VT
     - analog input
     - 0.2 to 1.0 V
     - fine tune, frequency falls as VT rises
   * - REF
     - input
     - CMOS, 100 MHz
     - sequencer clock
   * - OUTP, OUTN
     - output
     - CMOS
     - differential output to the divider, both low in power-down
   * - READY
     - output
     - CMOS
     - high once amplitude and frequency have settled, low in power-down

VDD must ramp with PD high. The sequencer's registers are reset by PD, and every node's power-down level
comes from a switch driven by PD, so a supply that ramps with PD low wakes the core without precharge and
leaves READY undefined until the first REF edges.

Wake-up timing
--------------

The sequencer counts REF rising edges from the fall of PD. Times are for REF at 100 MHz, and each registered
output reaches its pin about 0.11 ns after its edge (sequencer bench, kit buffers at the pins).

.. list-table::
   :header-rows: 1

   * - Event
     - REF edge after PD falls
     - Time after PD falls
   * - PD synchronised
     - 2nd
     - 10 to 20 ns
   * - PRE falls, loops released into class C
     - 5th
     - 40 to 50 ns
   * - amplitude within 10% and frequency within 0.2% (code 3, VT 0.6 V)
     - -
     - 63 to 105 ns over the corners
   * - READY rises, OUTP and OUTN start
     - 18th
     - 170 to 180 ns

A PD pulse of any width from any state returns the macro to power-down, and the next fall of PD starts the
count again from the first edge. A PD fall on a REF edge may be taken by that edge or the next one.

Results
-------

Every figure below comes from one sign-off run in a fresh clone (``bash .ci/run``) of the circuits and benches
of this landing, with the drawn core's merged extraction in the whole macro. Loop margins, power-down current
and conduction come from the core's schematic blocks with their loops opened (core_open), as the README's
table says. Figures marked "model" come from the Verilog-A model with its parameters fitted by the model
bench at the same corner. The oscillator benches integrate with the trapezoidal rule at a 4 ps maximum step
and take the rule's frequency error out at each run's own steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - covered span (GHz)
     - 9.02 to 10.61
     - 8.78 to 10.46
     - 9.30 to 10.78
     - 9.6 to 10.4 inside
   * - least overlap of adjacent codes (%)
     - 38.0 (37.9 worst of 5 samples)
     - 39.0
     - 29.8
     - at least 20
   * - least code step (MHz)
     - 120.9 (119.7 worst of 5 samples)
     - 130.5
     - 111.0
     - at least 0
   * - Kvco at codes 0, 3 and 7 (GHz/V, straight-line fit)
     - -0.66, -0.55, -0.46
     - -0.71, -0.58, -0.47
     - -0.56, -0.48, -0.40
     - -
   * - code 3 at VT 0.6 V, divider input after READY (GHz)
     - 9.68
     - 9.52
     - 9.89
     - 9.6 to 10.4 at typical
   * - tank amplitude, differential peak (V)
     - 0.453 (code 0)
     - 0.395 at 0 C, 0.398 at 85 C (code 7)
     - -
     - at least 0.3 at slow
   * - settled after PD falls, code 3 (ns)
     - 74.3
     - 104.9
     - 63.0
     - before READY
   * - READY after PD falls (ns)
     - 178.6
     - 178.3
     - 178.8
     - at most 200
   * - ripple after settling, code 3 (%)
     - 2.95
     - 2.93
     - 2.19
     - at most 5
   * - swing at the divider input (% of VDD)
     - 71.7
     - 61.9
     - 71.6
     - at least 50
   * - loop phase margins, common mode, tail, amplitude (deg)
     - 74.3, 89.9, 64.0
     - 74.1, 87.5, 62.5
     - 74.3, 86.5, 57.4
     - at least 45
   * - active power (mW)
     - 3.87
     - -
     - -
     - at most 4.5
   * - power-down current (uA)
     - -
     - -
     - 0.68
     - at most 1
   * - power-down levels, largest spread of any node after 2 us from three starting states (mV)
     - -
     - 1.2e-7
     - -
     - at most 100 (own limit)
   * - phase noise at 1 MHz, Leeson estimate (dBc/Hz)
     - -107.5
     - -106.3
     - -106.7
     - -100 (stretch)
   * - conduction, worst core device (% of period)
     - 72.8
     - -
     - -
     - 40 (stretch)

The model agrees with the transistors at code 3 and VT 0.6 V within 0.17, 0.15 and 0.08% (typical, slow, fast;
model bench, extracted core). The sequencer bench around the model passed all 267 checks, the reset test
in Icarus found no unknown output on the RTL or on the gates, and the sequencer routed by the stock OpenROAD
flow on ihp-sg13g2 has no violation and slacks of 6.86 ns (setup) and 0.126 ns (hold), worst of the kit's
slow and fast cell corners with a 5% derate.

Layout
------

.. image:: layout.png

The core (pairs, tail, loops, bank and varactor) is drawn as the hard macro vco_core, 208.3 by 223.9 um
(46,640 um2), DRC clean and LVS matched in the sign-off run. The cross-coupled pairs are split and placed
common-centroid, the bank's units and a dummy sit in a common-centroid array, and the coil pins TANKP and TANKN
are on top metal. The coil, the output buffer and the sequencer are outside it. The picture is rendered by
layout/render.py from the GDS (``make doc/layout.png``).

Phase noise
-----------

The phase noise is an estimate, since ngspice has no periodic noise analysis. The noise bench takes the
tank's Q, parallel resistance and own noise factor from .ac and .noise on the resonator alone, the conducting
pairs' channel noise from .noise on one NMOS and one PMOS, and the running amplitude from a transient, and
applies Leeson's formula at 1 MHz offset. The bias loops' noise is not in the estimate yet.

Curves
------

.. image:: tuning_curves.png

The tuning curves at typical from the fresh-clone sign-off run above (tune bench, extracted core in the whole
macro). The grey band is the required 9.6 to 10.4 GHz; codes 0 to 7 step down by 120.9 MHz or more at equal VT.
The varactor's C-V step sits between VT = 0.45 and 0.65 V, so each curve is steepest there and nearly flat
above 0.75 V.

.. image:: model_curves.png

The model's tuning curves at each corner (lines) against the tune bench's transistor points of the same
corner (dots). The model's capacitances come from block runs of the bank, the varactor and the buffer, and
its fixed capacitance from one point of the whole circuit at code 2 and VT 0.4 V. It is compared with the
transistors only at code 3 and VT 0.6 V, where it holds within a quarter of a percent. At code 0 it reads up
to about 0.7% below the transistor points above VT 0.6 V. The curves in 10 mV steps and the Kvco tables of
every code come from ``make model-curves`` (build/model_curves/).

.. list-table:: Kvco from the model (GHz/V): at VT 0.6 V, and the steepest (at VT 0.49 V at typical, 0.54 V at slow, 0.41 V at fast)
   :header-rows: 1

   * - Code
     - Typical
     - Slow
     - Fast
   * - 0
     - -1.03, -1.67
     - -1.50, -1.81
     - -0.56, -1.39
   * - 3
     - -0.88, -1.41
     - -1.25, -1.51
     - -0.48, -1.20
   * - 7
     - -0.72, -1.16
     - -1.01, -1.22
     - -0.41, -1.00

The steepest Kvco at codes 0 and 1 at typical and codes 0 to 3 at slow lies beyond the plan's -1.5 GHz/V,
which the PLL's loop gain must allow for.

.. image:: wake_envelope.png

The wake-up at code 3 and VT 0.6 V at typical (wake bench, the same run, extracted core). Precharge ends 30 ns
after PD falls, the envelope overshoots to 0.8 V while the amplitude loop holds its maximum current, and it
settles within 10% of its final 0.452 V by 74 ns; READY rises at 178.6 ns. Both plots are made by
``scripts/plot_datasheet.py`` from the run's tables (``make plots``), and so is the model plot.
