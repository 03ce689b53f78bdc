squall-tank common-mode loop gain in settled oscillation, broken at VBP
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/benches/loads/divider_input.spice

* The loop is broken in the bench, so the macro is built here from its blocks exactly as the vco_core,
* squall_tank and macro_pins levels wire them, except that VBP is split into an amplifier side and a
* core side.
.param b0=0 b1=0 b2=0 vtone=0 itone=0

* vco_core
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbpcore pd vdd 0 core
Xtail tail code0 code1 code2 pd vdd 0 tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 vbn vbpamp pre pd vdd 0 gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd 0 cap_bank
Xvaractor tankp tankn vt 0 varactor

* squall_tank
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd vdd 0 output_buffer
Xwires tankp tankn outp outn 0 wire_loads

* macro_pins
Rcode0 code0_in code0 1k
Rcode1 code1_in code1 1k
Rcode2 code2_in code2 1k
Rpd pd_in pd 1k
Rvt vt_in vt 1k
Cvt vt 0 10p
Xload outp outn vdd_load 0 divider_input

* Loop break
* One run injects a voltage in series, the other a current into the joint. Five tones, each a whole
* number of cycles in the 80 ns window from 70 ns (12.5 to 75 MHz), are locked in by the post script. The wake leaves
* a few millivolts of drift at VBP, so each tone is 3 mV or 0.3 uA to stand well above it.
Vamp vbpamp joint 0
Binject vcore joint V={vtone}*(sin(7.85398e7*time)+sin(1.570796e8*time)+sin(2.356194e8*time)+sin(3.141593e8*time)+sin(4.712389e8*time))
Vcoreside vcore vbpcore 0
Bcurrent 0 joint I={itone}*(sin(7.85398e7*time)+sin(1.570796e8*time)+sin(2.356194e8*time)+sin(3.141593e8*time)+sin(4.712389e8*time))

* Pins
* Each run wakes with 30 ns of precharge as in the tune bench.
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode0 code0_in 0 {b0*vdd}
Vcode1 code1_in 0 {b1*vdd}
Vcode2 code2_in 0 {b2*vdd}
Vpd pd_in 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vvt vt_in 0 0.6
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  let bit = $code % 2
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  foreach injection 0 1
    let vtone = 3m * (1 - $injection)
    let itone = 0.3u * $injection
    alterparam vtone = $&vtone
    alterparam itone = $&itone
    reset
    save vbpamp vcore i(Vamp) i(Vcoreside)
    tran 2p 150n 70n 2p
    let amp = v(vbpamp)
    let core = v(vcore)
    let iamp = i(Vamp)
    let icore = i(Vcoreside)
    set table = stability_code{$code}_voltage.txt
    if $injection = 1
      set table = stability_code{$code}_current.txt
    end
    wrdata $table amp core iamp icore
    destroy all
  end
end
.endc
.end
