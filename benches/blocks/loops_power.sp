* Supply current of the core, tail mirror, amplitude loop and gate bias in settled oscillation, each on its own supply
.include $ROOT/benches/loads/divider_input.spice
* run with --param code=N --param vtune=V
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pdb vdd_core vss core
Xtail tail tailref code0 code1 code2 pd vdd_tail vss tail_mirror
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd_amplitude vss amplitude_loop
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd_bias vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt pd vdd vss varactor
Xcorewires gn1 gn2 gp1 gp2 tail vbn vbp tailref nbias pbias pdb vt vss core_wires
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd vss output_buffer
Xwires tankp tankn outp outn vss wire_loads
Xload outp outn vdd_load vss divider_input

* supplies, one for each of our blocks
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vtail vdd_tail 0 {vdd}
Vamplitude vdd_amplitude 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}

* pins as in the core harness
Vpdsrc pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rpd pdsrc pd 1k
Vpresrc presrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Rpre presrc pre 1k
Vreadysrc readysrc 0 pwl(0 0 180n 0 180.1n {vdd})
Rready readysrc ready 1k
Vc0 c0src 0 {code0*vdd}
Rc0 c0src code0 1k
Vc1 c1src 0 {code1*vdd}
Rc1 c1src code1 1k
Vc2 c2src 0 {code2*vdd}
Rc2 c2src code2 1k
Vvt vtsrc 0 {vtune}
Rvt vtsrc vt 1k
Cvt vt 0 10p

Inoise tankp tankn dc 0 trrandom(2 100p 0 0.4u 0)

.options reltol=1e-4
.tran 2p 305n 0 2p
.control
save tankp tankn vdd i(Vcore) i(Vtail) i(Vamplitude) i(Vbias) i(Vdd)
run
meas tran supply avg v(vdd) from=255n to=305n
meas tran core_ma avg i(Vcore) from=255n to=305n
meas tran tail_ma avg i(Vtail) from=255n to=305n
meas tran amplitude_ma avg i(Vamplitude) from=255n to=305n
meas tran bias_ma avg i(Vbias) from=255n to=305n
meas tran rest_ma avg i(Vdd) from=255n to=305n
let core_mw = -1e3 * supply * core_ma
let tail_mw = -1e3 * supply * tail_ma
let amplitude_mw = -1e3 * supply * amplitude_ma
let bias_mw = -1e3 * supply * bias_ma
let rest_mw = -1e3 * supply * rest_ma
echo "# power mW: core $&core_mw tail $&tail_mw amplitude $&amplitude_mw bias $&bias_mw bank, varactor and buffer $&rest_mw"
.endc
.end
