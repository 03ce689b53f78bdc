* Drawn VCO core: cross-coupled pair, tail, gate bias, bank and varactor
.subckt vco_core tankp tankn code0 code1 code2 vt pd pre vdd vss
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pd vdd vss core
Xtail tail code0 code1 code2 pd vdd vss tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 vbn vbp pre pd vdd vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt vss varactor
.ends vco_core
