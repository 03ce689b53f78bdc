squall-tank band ends: codes 0 and 7 at VT 1.0 and 0.2 V, each read once the amplitude loop has settled
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* Each code wakes at VT 1.0 V with 30 ns of precharge and is read from 234 to 240 ns, 204 ns after PRE. VT
* then steps to 0.2 V, and that point is read from 344 to 350 ns, 104 ns after the step. A VT step moves the
* tank loss, and the amplitude loop restores the envelope with a time constant of about 22 ns at slow and
* 85 C, so each read comes some five of those after its step. Read from 170 and 236 ns, 140 ns after PRE
* and 60 ns after the step (five time constants of 12 ns), the envelope still fell by 1.2 to 1.7% within a
* window at slow; read from 90 ns, by 1.6 to 2.2%.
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
Vvt vt 0 pwl(0 1.0 240n 1.0 240.1n 0.2)

* As in the tune bench, the VT pin keeps 1 kohm with 0.5 pF.
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=0.5p
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn) v(xmacro.vt)
.tran 4p 350n 232n 4p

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
  let vt_pin = v(xmacro.vt)
  set table = ends_code{$code}.txt
  wrdata $table tank vt_pin
  destroy all
end
.endc
.end
