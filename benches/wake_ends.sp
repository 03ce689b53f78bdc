squall-tank wake at the band's end codes 0 and 7, VT 0.6 V
.param b0=0 b1=0 b2=0
.include $ROOT/benches/loads/wake_frame.spice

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
  set table = wake_code{$code}.txt
  wrdata $table tank outp outn pd ready
  destroy all
end
.endc
.end
