* Core conduction and saturation margin in steady oscillation
.param code=3
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* Stand-in for bank and varactor, harness only
.param ctank={183f+(code-3)*13.8f} gbank={125u+code*41.7u}
.include $ROOT/circuits/coil.spice
Xcoil tankp tankn coil
Ctank tankp tankn {ctank}
Gbank tankp tankn tankp tankn {gbank}

* Device under test
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pd vdd vss core
Xtail tail c0 c1 c2 pd vdd vss tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 vbn vbp pre pd vdd vss gate_bias

* Start near the final amplitude, so no wake sequence is needed
.ic v(tankp)=0.9 v(tankn)=0.3

* Supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpdsrc pdsrc 0 0
Rpd pdsrc pd 1k
Vpresrc presrc 0 0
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

* Core device names follow the DUT instance above
save @n.xcore.xmn1.nsg13_lv_nmos[vds] @n.xcore.xmn1.nsg13_lv_nmos[vdss] @n.xcore.xmn1.nsg13_lv_nmos[ids]
save @n.xcore.xmn2.nsg13_lv_nmos[vds] @n.xcore.xmn2.nsg13_lv_nmos[vdss] @n.xcore.xmn2.nsg13_lv_nmos[ids]
save @n.xcore.xmp1.nsg13_lv_pmos[vds] @n.xcore.xmp1.nsg13_lv_pmos[vdss] @n.xcore.xmp1.nsg13_lv_pmos[ids]
save @n.xcore.xmp2.nsg13_lv_pmos[vds] @n.xcore.xmp2.nsg13_lv_pmos[vdss] @n.xcore.xmp2.nsg13_lv_pmos[ids]
save tankp tankn

foreach c 0 3 7
  alterparam code = $c
  reset
  tran 1p 70n 60n 1p
  linearize
  let tank = v(tankp) - v(tankn)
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
  set table = conduction_code{$c}.txt
  wrdata $table tank mn1_vds mn1_vdss mn1_ids mn2_vds mn2_vdss mn2_ids mp1_vds mp1_vdss mp1_ids mp2_vds mp2_vdss mp2_ids
  destroy all
end
.endc
.end
