squall-tank drawn core alone: vco_core on the coil, loaded by the buffer's input, code 3, VT 0.6 V
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/output_buffer.spice
.include $ROOT/benches/loads/divider_input.spice

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* pins through 1 kohm, code 3, woken with 30 ns of precharge
Vcode code_source 0 {vdd}
Rcode0 code_source code0 1k
Rcode1 code_source code1 1k
Rcode2 0 code2 1k
Rpd 0 pd 1k
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vvt vt_source 0 0.6
Rvt vt_source vt 1k
Cvt vt 0 10p

Xcore tankp tankn code0 code1 code2 vt pd pre vdd 0 vco_core
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd 0 output_buffer
Xload outp outn vdd_load 0 divider_input
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn)
* The trapezoidal rule at a 4 ps step reads the frequency about 0.5% low, which the post takes out at the
* run's own steps.
.tran 4p 130n 60n 4p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
wrdata core.txt tank
.endc
.end
