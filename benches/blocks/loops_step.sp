* Wake and small steps into each loop in settled oscillation, with the macro built from its blocks
.include $ROOT/benches/loads/divider_input.spice
* run with --param code=N --param vtune=V
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* vco_core, with zero-volt breaks at VBN and VBP that step by 10 mV after the wake
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn_core vbp_core pdb vdd vss core
Vstepn vbn_core vbn pwl(0 0 310n 0 310.1n 10m)
Vstepp vbp_core vbp pwl(0 0 350n 0 350.1n 10m)
Xtail tail tailref code0 code1 code2 pd vdd vss tail_mirror
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd vss amplitude_loop
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt pd vdd vss varactor
Xcorewires gn1 gn2 gp1 gp2 tail vbn vbp tailref nbias pbias pdb vt vss core_wires

* tail reference current step of 2 uA
Istep 0 tailref pwl(0 0 390n 0 390.1n 2u)

* squall_tank and the divider load
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd vss output_buffer
Xwires tankp tankn outp outn vss wire_loads
Xload outp outn vdd_load vss divider_input

* pins as in the core harness
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}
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
.tran 2p 430n 0 2p
.control
set wr_vecnames
set wr_singlescale
save tankp tankn i(Vdd) vbn vbp vbn_core vbp_core tail tailref xamplitude.level xbias.vsense
save @n.xcore.xmn1.nsg13_lv_nmos[vds] @n.xcore.xmn1.nsg13_lv_nmos[vdss] @n.xcore.xmn1.nsg13_lv_nmos[ids]
save @n.xcore.xmn2.nsg13_lv_nmos[vds] @n.xcore.xmn2.nsg13_lv_nmos[vdss] @n.xcore.xmn2.nsg13_lv_nmos[ids]
save @n.xcore.xmp1.nsg13_lv_pmos[vds] @n.xcore.xmp1.nsg13_lv_pmos[vdss] @n.xcore.xmp1.nsg13_lv_pmos[ids]
save @n.xcore.xmp2.nsg13_lv_pmos[vds] @n.xcore.xmp2.nsg13_lv_pmos[vdss] @n.xcore.xmp2.nsg13_lv_pmos[ids]
run
let tank = v(tankp) - v(tankn)
let common = 0.5 * (v(tankp) + v(tankn))
let idd = -i(Vdd)
let vbn = v(vbn)
let vbp = v(vbp)
let tail = v(tail)
let tailref = v(tailref)
let level = v(xamplitude.level)
let vsense = v(xbias.vsense)
wrdata core_osc.txt tank common idd vbn vbp tail tailref level vsense
let mn1_vds = @n.xcore.xmn1.nsg13_lv_nmos[vds]
let mn1_vdss = @n.xcore.xmn1.nsg13_lv_nmos[vdss]
let mn1_ids = @n.xcore.xmn1.nsg13_lv_nmos[ids]
let mn2_vds = @n.xcore.xmn2.nsg13_lv_nmos[vds]
let mn2_vdss = @n.xcore.xmn2.nsg13_lv_nmos[vdss]
let mn2_ids = @n.xcore.xmn2.nsg13_lv_nmos[ids]
let mp1_vds = @n.xcore.xmp1.nsg13_lv_pmos[vds]
let mp1_vdss = @n.xcore.xmp1.nsg13_lv_pmos[vdss]
let mp1_ids = @n.xcore.xmp1.nsg13_lv_pmos[ids]
let mp2_vds = @n.xcore.xmp2.nsg13_lv_pmos[vds]
let mp2_vdss = @n.xcore.xmp2.nsg13_lv_pmos[vdss]
let mp2_ids = @n.xcore.xmp2.nsg13_lv_pmos[ids]
wrdata core_devices.txt tank mn1_vds mn1_vdss mn1_ids mn2_vds mn2_vdss mn2_ids mp1_vds mp1_vdss mp1_ids mp2_vds mp2_vdss mp2_ids
.endc
.end
