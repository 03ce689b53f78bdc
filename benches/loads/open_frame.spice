* Opened macro: core_open with the coil, buffer, wire loads, pins and divider, for the loop and supply benches
* the schematic blocks of vco_core, which core_open joins with its loops and supplies opened
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/tail_mirror.spice
.include $ROOT/circuits/amplitude_loop.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/bank_unit.spice
.include $ROOT/circuits/varactor.spice
.include $ROOT/build/benches/core_open.spice
.include $ROOT/benches/loads/divider_input.spice

* The deck joins or breaks core_open's split nodes and supplies. Pins and loads are as macro_pins gives them.
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd_buffer 0 output_buffer
Xwires tankp tankn outp outn 0 wire_loads
Rcode0 code0_in code0 1k
Rcode1 code1_in code1 1k
Rcode2 code2_in code2 1k
Rpd pd_in pd 1k
Rvt vt_in vt 1k
Cvt vt 0 10p
Xload outp outn vdd_load 0 divider_input
Vload vdd_load 0 {vdd}
