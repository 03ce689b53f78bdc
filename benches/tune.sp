squall-tank tune: every code against VT
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* The macro wakes once with 30 ns of precharge. From 50 ns the code counts up every 51 ns. Each code first
* settles for 16 ns at VT 0.2 V, then VT climbs through its five points, 7 ns each, so every point is read
* from the bias that the macro itself settled to.
.param first=50n settle=16n point=7n
.param period={settle+5*point} edge=0.1n

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k

* code counter
Vcode0 code0 0 pulse(0 {vdd} {first+period} {edge} {edge} {period-edge} {2*period})
Vcode1 code1 0 pulse(0 {vdd} {first+2*period} {edge} {edge} {2*period-edge} {4*period})
Vcode2 code2 0 pulse(0 {vdd} {first+4*period} {edge} {edge} {4*period-edge} {8*period})

* VT staircase, four 0.2 V steps in series on 0.2 V, back to 0.2 V at each code change
Vvt0 vt_1 0 0.2
Vvt1 vt_2 vt_1 pulse(0 0.2 {first+settle+point} {edge} {edge} {4*point-edge} {period})
Vvt2 vt_3 vt_2 pulse(0 0.2 {first+settle+2*point} {edge} {edge} {3*point-edge} {period})
Vvt3 vt_4 vt_3 pulse(0 0.2 {first+settle+3*point} {edge} {edge} {2*point-edge} {period})
Vvt4 vt vt_4 pulse(0 0.2 {first+settle+4*point} {edge} {edge} {point-edge} {period})

* VT is static at each point, so the loop filter's 10 pF is left out and VT sees 1 kohm alone.
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre vdd vdd_load 0 macro_pins cvt=1f
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn) v(vt)
.tran 2p {first+8*period} {first+settle} 2p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
wrdata tune.txt tank vt
.endc
.end
