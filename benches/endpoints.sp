squall-tank band ends: codes 0 and 7 at VT 0.2 and 1.0 V
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* Each code wakes with 30 ns of precharge, holds VT at 0.2 V until 68 ns and at 1.0 V until 76 ns.
.param b0=0 b1=0 b2=0

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode0 code0 0 {b0*vdd}
Vcode1 code1 0 {b1*vdd}
Vcode2 code2 0 {b2*vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vvt vt 0 pwl(0 0.2 68n 0.2 68.1n 1.0)

* VT is static at each point, so the loop filter's 10 pF is left out and VT sees 1 kohm alone.
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre vdd vdd_load 0 macro_pins cvt=1f
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn) i(vdd)
.tran 2p 76n 60n 2p

.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  let bit = $code % 2
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  reset
  run
  let tank = v(tankp) - v(tankn)
  let idd = -i(vdd)
  set table = ends_code{$code}.txt
  wrdata $table tank idd
  destroy all
end
.endc
.end
