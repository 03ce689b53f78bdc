squall-tank tune: every code against VT
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* Each code wakes with 40 ns of precharge and settles until 100 ns, then VT steps through its five points,
* 16 ns each, so every point starts from the bias that the macro itself settled to at that code.
.param b0=0 b1=0 b2=0
.param step=16n first=100n

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode0 code0 0 {b0*vdd}
Vcode1 code1 0 {b1*vdd}
Vcode2 code2 0 {b2*vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Rpre pre_source pre 1k
Vvt vt 0 pwl(0 0.2 {first+step} 0.2 {first+step+0.1n} 0.4 {first+2*step} 0.4 {first+2*step+0.1n} 0.6
+ {first+3*step} 0.6 {first+3*step+0.1n} 0.8 {first+4*step} 0.8 {first+4*step+0.1n} 1.0)

* VT is static at each point, so the loop filter's 10 pF is left out and VT sees 1 kohm alone.
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre vdd vdd_load 0 macro_pins cvt=1f
.ic v(tankp)=0.65 v(tankn)=0.55

.options method=gear reltol=1e-4
.save v(tankp) v(tankn)
.tran 1p 180n 98n 1p

.control
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  run
  let tank = v(tankp) - v(tankn)
  set table = tune_code{$code}.txt
  wrdata $table tank
  destroy all
end
.endc
.end
