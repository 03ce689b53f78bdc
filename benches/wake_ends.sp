squall-tank wake at the band's end codes 0 and 7, VT 0.6 V
.include $ROOT/benches/loads/wake_frame.spice

* Code 0 wakes when PD falls at 16 ns. PD rises again at 256 ns, the code moves to 7 while the macro is
* down, and PD falls at 286 ns, 1 ns after a REF edge, so the second wake also shows that a PD pulse
* starts the sequence again from power-down. Each wake is read to 240 ns after PD falls.
Vcode0 code0 0 pwl(0 0 260n 0 260.1n {vdd})
Vcode1 code1 0 pwl(0 0 260n 0 260.1n {vdd})
Vcode2 code2 0 pwl(0 0 260n 0 260.1n {vdd})
Vpdsrc pdsrc 0 pwl(0 {vdd} 16n {vdd} 16.05n 0 256n 0 256.05n {vdd} 286n {vdd} 286.05n 0)
.tran 4p 526n 0 4p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
wrdata wake_ends.txt tank outp outn pd ready
.endc
.end
