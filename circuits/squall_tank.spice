* Squall-tank macro: drawn core, coil, output buffer and wire loads
.subckt squall_tank outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss
Xcore tankp tankn code0 code1 code2 vt pd pre vdd vss vco_core
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd vss output_buffer
Xwires tankp tankn outp outn vss wire_loads
.ends squall_tank
