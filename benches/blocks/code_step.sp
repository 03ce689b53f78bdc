* Band switch in settled oscillation: CODE from 3 to 4, which toggles every bit, at 150 ns
.include $ROOT/benches/loads/divider_input.spice
* run with --param vtune=V --param tstop=T

Xdut outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss squall_tank
Xload outp outn vdd_load vss divider_input

* pins
* PD falls at 5 ns, PRE 45 ns later and READY rises 175 ns after PD, as in core_osc.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}
Vpdsrc pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rpd pdsrc pd 1k
Vpresrc presrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Rpre presrc pre 1k
Vreadysrc readysrc 0 pwl(0 0 180n 0 180.1n {vdd})
Rready readysrc ready 1k

* code 3 to 4
Vc0 c0src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Rc0 c0src code0 1k
Vc1 c1src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Rc1 c1src code1 1k
Vc2 c2src 0 pwl(0 0 150n 0 150.1n {vdd})
Rc2 c2src code2 1k
Vvt vtsrc 0 {vtune}
Rvt vtsrc vt 1k
Cvt vt 0 10p

* start-up noise, as in core_osc
Inoise tankp tankn dc 0 trrandom(2 100p 0 0.4u 0)

.options reltol=1e-4
.tran 2p {tstop} 0 2p
.control
set wr_vecnames
set wr_singlescale
save tankp tankn xdut.xcore.tail xdut.xcore.tailref
run
let tank = v(tankp) - v(tankn)
let tail = v(xdut.xcore.tail)
let tailref = v(xdut.xcore.tailref)
wrdata code_step.txt tank tail tailref
.endc
.end
