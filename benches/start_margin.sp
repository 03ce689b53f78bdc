squall-tank start margin: the pairs against the tank loss with the loops settled and no oscillation
.include $ROOT/benches/loads/open_frame.spice

* Code 0 at VT 0.2 V and code 7 at VT 1.0 V, PRE low and READY high. At the operating point nothing
* oscillates, so the amplitude loop sits at its maximum current and the other loops hold their levels.
.param b=0 tune=0.2
Vcode0 code0_in 0 {b*vdd}
Vcode1 code1_in 0 {b*vdd}
Vcode2 code2_in 0 {b*vdd}
Vpd pd_in 0 0
Vpre pre 0 0
Vready ready 0 {vdd}
Vvt vt_in 0 {tune}

* The core block's tank pins are split from the tank, so its admittance is read apart from the rest.
Xcore tankp tankn code0 code1 code2 vt pd pre core_tankp core_tankn vbn vbn vbp vbp tailref tailref
+ vdd vdd vdd vdd vdd vdd 0 core_open
Vcorep tankp core_tankp 0
Vcoren tankn core_tankn 0
Vdd vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Idrive tankn tankp dc 0 ac 1

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  let bit = $code / 7
  let tune = 0.2 + 0.8 * bit
  alterparam b = $&bit
  alterparam tune = $&tune
  reset
  op
  echo "# code $code tail $&v(xcore.tail) vbn $&v(vbn) vbp $&v(vbp) tank $&v(tankp) tailref $&v(tailref)"
  ac lin 321 6g 14g
  let tank_re = real(v(tankp) - v(tankn))
  let tank_im = imag(v(tankp) - v(tankn))
  let core_re = real(i(vcorep))
  let core_im = imag(i(vcorep))
  set table = start_code{$code}.txt
  wrdata $table tank_re tank_im core_re core_im
  destroy all
end
.endc
.end
