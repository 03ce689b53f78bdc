squall-tank loop gain of the three bias loops in settled oscillation, codes 0 and 7
.include $ROOT/benches/loads/open_frame.spice

* The macro wakes at code 0 and is read from 100 to 200 ns. CODE steps to 7 at 200 ns, and the second
* window runs from 270 to 370 ns. The same transient runs once with the tones and once without, and the post
* script subtracts the second from the first before the lock-in, because the wake leaves every loop drifting.
.param b=0 inject=1
Vcode0 code0_in 0 pwl(0 0 200n 0 200.1n {vdd})
Vcode1 code1_in 0 pwl(0 0 200n 0 200.1n {vdd})
Vcode2 code2_in 0 pwl(0 0 200n 0 200.1n {vdd})
Vpd pd_in 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vvt vt_in 0 0.6

Xcore tankp tankn code0 code1 code2 vt pd pre tankp tankn vbn_amp vbn_core vbp_amp vbp_core tailref_amp
+ tailref_load vdd vdd vdd vdd vdd vdd 0 core_open
Vdd vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
.ic v(tankp)=0.65 v(tankn)=0.55

* Loop breaks
* VBP and VBN drive rppd into the core gates, so a voltage in series reads them. tailref is a current
* output into the mirror's diode, so a current into the joint reads it. Each loop has tones of its own.
Bcm vbp_core vbp_amp V={inject*2m}*(sin(7.539822e7*time)+sin(2.261947e8*time)+sin(3.769911e8*time)+sin(5.654867e8*time))
Btail vbn_core vbn_amp V={inject*2m}*(sin(9.424778e7*time)+sin(2.073451e8*time)+sin(3.204425e8*time)+sin(4.900885e8*time)+sin(6.597345e8*time))
Vamplitude tailref_amp joint 0
Vtailload joint tailref_load 0
Bamplitude 0 joint I={inject*1u}*(sin(3.769911e7*time)+sin(1.507964e8*time)+sin(2.638938e8*time)+sin(4.146902e8*time))

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
foreach run 1 0
  alterparam inject = $run
  reset
  save vbp_amp vbp_core vbn_amp vbn_core i(vamplitude) i(vtailload)
  tran 2p 370n 90n 2p
  let cm_amp = v(vbp_amp)
  let cm_core = v(vbp_core)
  let tail_amp = v(vbn_amp)
  let tail_core = v(vbn_core)
  let amplitude_amp = i(vamplitude)
  let amplitude_load = i(vtailload)
  set table = stability_reference.txt
  if $run = 1
    set table = stability_injected.txt
  end
  wrdata $table cm_amp cm_core tail_amp tail_core amplitude_amp amplitude_load
  destroy all
end
.endc
.end
