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

Bench traps
   A parameter named ``ln`` breaks ngspice, because it is a function name. A one-point .ac result is a scalar,
   so it is read with real() and no index.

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
