* Estimated wiring capacitance of blocks not yet drawn
.subckt wire_loads tankp tankn outp outn vss
* tank bus
* About 120 um of Metal5 from the coil pins past the bank, varactor and buffer taps, 0.07 fF/um to substrate
* with fringe, so 8 fF a side, and 2 fF across from the two runs laid side by side.
Xtankp tankp vss cparasitic c=8f
Xtankn tankn vss cparasitic c=8f
Xtank tankp tankn cparasitic c=2f

* buffer outputs
* About 150 um of Metal3 to the divider, 10 fF a side.
Xoutp outp vss cparasitic c=10f
Xoutn outn vss cparasitic c=10f
.ends wire_loads
