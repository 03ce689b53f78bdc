* Squall-tank with the bench's pin drive and the divider load
.subckt macro_pins outp outn tankp tankn code0_in code1_in code2_in vt_in pd_in pre ready vdd vdd_load vss
+ cvt=10p
Xdut outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss squall_tank

* logic pins through 1 kohm
Rcode0 code0_in code0 1k
Rcode1 code1_in code1 1k
Rcode2 code2_in code2 1k
Rpd pd_in pd 1k

* fine tune from the loop filter's last pole
Rvt vt_in vt 1k
Cvt vt vss {cvt}

* divider input stage on its own supply
Xload outp outn vdd_load vss divider_input
.ends macro_pins
