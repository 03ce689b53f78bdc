* Core, tail and loops in the whole macro: wake from power-down at one code and VT
.include $ROOT/benches/loads/divider_input.spice
* run with --param code=N --param vtune=V --param tstop=T
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

Xdut outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vss squall_tank
Xload outp outn vdd_load vss divider_input

* pins
* PD falls at 5 ns, PRE 45 ns later and READY is driven low until 175 ns after PD.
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

* start-up noise
* The tank leaves power-down exactly balanced and the devices are silent, so a seeded random current
* of about the tank's thermal noise starts the oscillation.
Inoise tankp tankn dc 0 trrandom(2 100p 0 0.4u 0)

.options reltol=1e-4
.tran 2p {tstop} 0 2p
.control
set wr_vecnames
set wr_singlescale
save tankp tankn i(Vdd) xdut.xcore.vbn xdut.xcore.vbp xdut.xcore.tail xdut.xcore.tailref xdut.xcore.xamplitude.level
* core devices, for the saturation margin
save @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vds] @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
run
let tank = v(tankp) - v(tankn)
let common = 0.5 * (v(tankp) + v(tankn))
let idd = -i(Vdd)
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let tail = v(xdut.xcore.tail)
let tailref = v(xdut.xcore.tailref)
let level = v(xdut.xcore.xamplitude.level)
wrdata core_osc.txt tank common idd vbn vbp tail tailref level
let mn1_vds = @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vds]
let mn1_vdss = @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vdss]
let mn1_ids = @n.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
let mn2_vds = @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vds]
let mn2_vdss = @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vdss]
let mn2_ids = @n.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
let mp1_vds = @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vds]
let mp1_vdss = @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vdss]
let mp1_ids = @n.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
let mp2_vds = @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vds]
let mp2_vdss = @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vdss]
let mp2_ids = @n.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
wrdata core_devices.txt tank mn1_vds mn1_vdss mn1_ids mn2_vds mn2_vdss mn2_ids mp1_vds mp1_vdss mp1_ids mp2_vds mp2_vdss mp2_ids
.endc
.end
