squall-tank conduction: core device conduction and saturation margin in settled oscillation
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* Each code wakes with 30 ns of precharge as in the tune bench and is sampled from 62 to 70 ns.
.param b0=0 b1=0 b2=0

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode0 code0 0 {b0*vdd}
Vcode1 code1 0 {b1*vdd}
Vcode2 code2 0 {b2*vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vvt vt 0 0.6

Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=10p
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
foreach code 0 3 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset

  * core devices
  * Saves are given after reset, which drops device vectors saved before it.
  save tankp tankn
  save @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vds] @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vdss] @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
  save @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vds] @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vdss] @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
  save @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vds] @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vdss] @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
  save @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vds] @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vdss] @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
  save xmacro.xdut.xcore.tail xmacro.xdut.xcore.vbn xmacro.xdut.xcore.vbp
  tran 2p 70n 62n 2p

  let tank = v(tankp) - v(tankn)
  let mn1_vds = @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vds]
  let mn1_vdss = @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[vdss]
  let mn1_ids = @n.xmacro.xdut.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
  let mn2_vds = @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vds]
  let mn2_vdss = @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[vdss]
  let mn2_ids = @n.xmacro.xdut.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
  let mp1_vds = @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vds]
  let mp1_vdss = @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[vdss]
  let mp1_ids = @n.xmacro.xdut.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
  let mp2_vds = @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vds]
  let mp2_vdss = @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[vdss]
  let mp2_ids = @n.xmacro.xdut.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
  meas tran amp_pk max tank
  meas tran tail_v avg v(xmacro.xdut.xcore.tail)
  meas tran vbn_v avg v(xmacro.xdut.xcore.vbn)
  meas tran vbp_v avg v(xmacro.xdut.xcore.vbp)
  meas tran vcm_v avg v(tankp)
  echo "# code $code amplitude $&amp_pk tail $&tail_v vbn $&vbn_v vbp $&vbp_v vcm $&vcm_v"
  set table = conduction_code{$code}.txt
  wrdata $table tank mn1_vds mn1_vdss mn1_ids mn2_vds mn2_vdss mn2_ids mp1_vds mp1_vdss mp1_ids mp2_vds mp2_vdss mp2_ids
  destroy all
end
.endc
.end
