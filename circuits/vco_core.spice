* Drawn VCO core: cross-coupled pair, tail, loops, bank and varactor
.subckt vco_core tankp tankn code0 code1 code2 vt pd pre vdd vss
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pdb vdd vss core
Xtail tail tailref code0 code1 code2 pd vdd vss tail_mirror
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd vss amplitude_loop
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt pd vdd vss varactor
.ends vco_core
