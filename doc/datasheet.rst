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

Results
-------

Every figure below comes from the CI sign-off run of this landing (``signoff run signoff/squall_tank.toml``),
on the schematic with estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from the
model, which is not built yet. The oscillator benches integrate with the trapezoidal rule at a 2 ps maximum
step, which reads absolute frequencies about 0.13% low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - covered span (GHz)
     - 8.98 to 11.60
     - no oscillation
     - 9.29 to 11.62
     - 9.6 to 10.4 inside
   * - least overlap of adjacent codes (%)
     - 25.0
     - no oscillation
     - 16.5 (missed)
     - at least 20
   * - least code step (MHz)
     - 207
     - no oscillation
     - 202
     - at least 0
   * - Kvco at codes 0, 3 and 7 (GHz/V, straight-line fit)
     - -0.95, -0.72, -0.54
     - no oscillation
     - -0.66, -0.52, -0.39
     -
   * - code 3 at VT 0.6 V, divider input after READY (GHz)
     - 9.95
     - no oscillation
     - 10.23
     - 9.6 to 10.4 at typical
   * - tank amplitude, differential peak, code 7 (V)
     - 0.50 (code 0: 0.55)
     - 1e-6 at 0 C, 5e-13 at 85 C (missed)
     -
     - at least 0.3 at slow
   * - settled after PD falls, code 3 (ns)
     - 49.5
     - never
     - 53.4
     - 150
   * - READY after PD falls (ns)
     - 179.1
     - no figure
     - 179.1
     - at most 200
   * - swing at the divider input (% of VDD)
     - 69.8
     - no figure
     - 82.8
     - at least 50
   * - common-mode loop phase margin (deg)
     - 78
     - 66 (no oscillation there)
     - -68 (missed)
     - at least 45
   * - active power (mW)
     - 3.54
     -
     -
     - at most 4.5
   * - power-down current (uA)
     -
     -
     - 0.92
     - at most 1
   * - phase noise at 1 MHz, Leeson estimate (dBc/Hz)
     - -105.8
     - no oscillation
     - -108.7
     - -100 (stretch)
   * - conduction, worst core device (% of period)
     - 90
     -
     -
     - 40 (stretch)

The slow corner is the open problem of this first cut. At ss, 1.08 V and 0 C the supply-referenced tail
reference gives about two thirds of its typical current, the tail node falls to about 50 mV and the core does
not start at codes 3 and 7. The attempts so far are in the design notes.

Curves
------

.. image:: tuning_curves.png

The tuning curves at typical (tune bench, schematic). The grey band is the required 9.6 to 10.4 GHz. The
varactor's C-V step sits near VT = 0.4 V, so each curve is steep up to VT = 0.6 V and nearly flat above it.

.. image:: wake_envelope.png

The wake-up at code 3 and VT 0.6 V at typical (wake bench, schematic). Both plots are made by
``scripts/plot_datasheet.py`` from the run's tables (``make plots``).
