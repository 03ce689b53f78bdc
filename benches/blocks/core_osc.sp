* Core, tail and gate bias on the coil with a stand-in tank
.param code=3
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* Stand-in for bank and varactor, harness only
* 183 fF puts the whole tank near 253 fF at code 3. Each code adds one 13.8 fF bank step and
* 41.7 uS of bank loss (4 kohm at code 3).
.param ctank={183f+(code-3)*13.8f} gbank={125u+code*41.7u}

.include $ROOT/circuits/coil.spice
Xcoil tankp tankn coil
Ctank tankp tankn {ctank}
Gbank tankp tankn tankp tankn {gbank}

* Device under test
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pd vdd vss core
Xtail tail c0 c1 c2 pd vdd vss tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 vbn vbp pre pd vdd vss gate_bias

* Start-up kick
* The bench is exactly symmetric and ngspice adds no noise, so a 20 uA, 1 ns pulse into one tank
* node stands in for the noise that starts the real oscillator.
Ikick 0 tankp pulse(0 20u 40n 100p 100p 1n 1)

* Supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpdsrc pdsrc 0 pulse({vdd} 0 5n 100p 100p 1 2)
Rpd pdsrc pd 1k
Vpresrc presrc 0 pulse({vdd} 0 55n 100p 100p 1 2)
Rpre presrc pre 1k
Vc0 c0src 0 {code0*vdd}
Rc0 c0src c0 1k
Vc1 c1src 0 {code1*vdd}
Rc1 c1src c1 1k
Vc2 c2src 0 {code2*vdd}
Rc2 c2src c2 1k

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save tankp tankn i(Vdd)
tran 1p 255n 0 1p
let tank = v(tankp) - v(tankn)
let idd = -i(Vdd)
wrdata core_osc.txt tank idd
.endc
.end
