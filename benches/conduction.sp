squall-tank conduction: core device conduction and saturation margin in settled oscillation
.include $ROOT/benches/loads/open_frame.spice

* The core devices are probed by name, which the extracted netlist renumbers, so this bench runs core_open,
* the schematic blocks with every loop and supply joined back. Each code wakes with 30 ns of precharge as in
* the tune bench and is sampled from 70 to 78 ns, once the amplitude loop has settled.
.param b0=0 b1=0 b2=0
Vcode0 code0_in 0 {b0*vdd}
Vcode1 code1_in 0 {b1*vdd}
Vcode2 code2_in 0 {b2*vdd}
Vpd pd_in 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vvt vt_in 0 0.6

Xcore tankp tankn code0 code1 code2 vt pd pre tankp tankn vbn vbn vbp vbp tailref tailref
+ vdd vdd vdd vdd vdd vdd 0 core_open
Vdd vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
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
  save @n.xcore.xcore.xmn1.nsg13_lv_nmos[vds] @n.xcore.xcore.xmn1.nsg13_lv_nmos[vdss] @n.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
  save @n.xcore.xcore.xmn2.nsg13_lv_nmos[vds] @n.xcore.xcore.xmn2.nsg13_lv_nmos[vdss] @n.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
  save @n.xcore.xcore.xmp1.nsg13_lv_pmos[vds] @n.xcore.xcore.xmp1.nsg13_lv_pmos[vdss] @n.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
  save @n.xcore.xcore.xmp2.nsg13_lv_pmos[vds] @n.xcore.xcore.xmp2.nsg13_lv_pmos[vdss] @n.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
  save xcore.tail vbn vbp
  tran 2p 78n 70n 2p

  let tank = v(tankp) - v(tankn)
  let mn1_vds = @n.xcore.xcore.xmn1.nsg13_lv_nmos[vds]
  let mn1_vdss = @n.xcore.xcore.xmn1.nsg13_lv_nmos[vdss]
  let mn1_ids = @n.xcore.xcore.xmn1.nsg13_lv_nmos[ids]
  let mn2_vds = @n.xcore.xcore.xmn2.nsg13_lv_nmos[vds]
  let mn2_vdss = @n.xcore.xcore.xmn2.nsg13_lv_nmos[vdss]
  let mn2_ids = @n.xcore.xcore.xmn2.nsg13_lv_nmos[ids]
  let mp1_vds = @n.xcore.xcore.xmp1.nsg13_lv_pmos[vds]
  let mp1_vdss = @n.xcore.xcore.xmp1.nsg13_lv_pmos[vdss]
  let mp1_ids = @n.xcore.xcore.xmp1.nsg13_lv_pmos[ids]
  let mp2_vds = @n.xcore.xcore.xmp2.nsg13_lv_pmos[vds]
  let mp2_vdss = @n.xcore.xcore.xmp2.nsg13_lv_pmos[vdss]
  let mp2_ids = @n.xcore.xcore.xmp2.nsg13_lv_pmos[ids]
  meas tran amp_pk max tank
  meas tran tail_v avg v(xcore.tail)
  meas tran vbn_v avg v(vbn)
  meas tran vbp_v avg v(vbp)
  meas tran vcm_v avg v(tankp)
  echo "# code $code amplitude $&amp_pk tail $&tail_v vbn $&vbn_v vbp $&vbp_v vcm $&vcm_v"
  set table = conduction_code{$code}.txt
  wrdata $table tank mn1_vds mn1_vdss mn1_ids mn2_vds mn2_vdss mn2_ids mp1_vds mp1_vdss mp1_ids mp2_vds mp2_vdss mp2_ids
  destroy all
end
.endc
.end
