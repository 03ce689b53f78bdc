squall-tank wake: power-down to READY at code 3, VT 0.6 V
.include $ROOT/benches/loads/wake_frame.spice

* code 3, PD falling at 16 ns, 1 ns after a REF edge
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vpdsrc pdsrc 0 pwl(0 {vdd} 16n {vdd} 16.05n 0)
.tran 4p 320n 0 4p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
wrdata wake_code3.txt tank outp outn pd ready
.endc
.end
