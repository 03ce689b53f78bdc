* Estimated wiring capacitance inside the core until it is drawn
.subckt core_wires gn1 gn2 gp1 gp2 tail vbn vbp tailref nbias pbias pdb vt vss

* core gates
* The coupling capacitors and gate resistors sit beside each pair, so about 20 um of Metal2 a gate.
Xgn1 gn1 vss cparasitic c=2f
Xgn2 gn2 vss cparasitic c=2f
Xgp1 gp1 vss cparasitic c=2f
Xgp2 gp2 vss cparasitic c=2f

* tail and loop nets
* The tail strap spans the pair, and the loop nets run about 80 um of Metal2 from the bias blocks.
Xtail tail vss cparasitic c=10f
Xvbn vbn vss cparasitic c=8f
Xvbp vbp vss cparasitic c=8f
Xtailref tailref vss cparasitic c=8f
Xnbias nbias vss cparasitic c=8f
Xpbias pbias vss cparasitic c=8f
Xpdb pdb vss cparasitic c=8f

* fine tune
* About 150 um of Metal3 from the pin to the varactor.
Xvt vt vss cparasitic c=15f
.ends core_wires
