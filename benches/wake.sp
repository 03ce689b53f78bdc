squall-tank wake: power-down to READY at code 3, VT 0.6 V
.param b0=1 b1=1 b2=0
.include $ROOT/benches/loads/wake_frame.spice

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
wrdata wake_code3.txt tank outp outn pd ready
.endc
.end
