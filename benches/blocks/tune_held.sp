squall-tank held tuning points: code 3, VT 0.2 to 1.0 V in 0.05 V steps, each held 25 ns
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* A one-off against the tune bench: each point is held long enough for the amplitude loop to settle and is
* read in its last 5 ns, so the tune bench's short points and their interpolation can be judged against it.
.param first=60n hold=25n edge=0.1n

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0

* VT staircase, sixteen 50 mV steps
Vvt vt 0 pwl(0 0.2 {first} 0.2 {first+edge} 0.25 {first+hold} 0.25 {first+hold+edge} 0.3 {first+2*hold} 0.3
+ {first+2*hold+edge} 0.35 {first+3*hold} 0.35 {first+3*hold+edge} 0.4 {first+4*hold} 0.4 {first+4*hold+edge} 0.45
+ {first+5*hold} 0.45 {first+5*hold+edge} 0.5 {first+6*hold} 0.5 {first+6*hold+edge} 0.55 {first+7*hold} 0.55
+ {first+7*hold+edge} 0.6 {first+8*hold} 0.6 {first+8*hold+edge} 0.65 {first+9*hold} 0.65 {first+9*hold+edge} 0.7
+ {first+10*hold} 0.7 {first+10*hold+edge} 0.75 {first+11*hold} 0.75 {first+11*hold+edge} 0.8 {first+12*hold} 0.8
+ {first+12*hold+edge} 0.85 {first+13*hold} 0.85 {first+13*hold+edge} 0.9 {first+14*hold} 0.9
+ {first+14*hold+edge} 0.95 {first+15*hold} 0.95 {first+15*hold+edge} 1.0)

Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=0.5p
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn) v(xmacro.vt)
.tran 2p {first+16*hold} {first-10n} 2p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
let vt_pin = v(xmacro.vt)
wrdata tune_held.txt tank vt_pin
.endc
.end
