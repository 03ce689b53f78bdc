squall-tank loop gain of the three bias loops in settled oscillation, codes 0 and 7
.include $ROOT/benches/loads/open_frame.spice

* The macro wakes at code 0 and is read from 70 to 220 ns. CODE steps to 7 at 220 ns, and the second
* window runs from 290 to 440 ns. The same transient runs three times: with a voltage in series at every
* break, with a current into every break, and with neither. The post script subtracts the third run from
* the other two before the lock-in, because the wake leaves every loop drifting, and combines the voltage
* and current return ratios of each break into its loop gain. Neither ratio alone will do here, because
* no break has a driver much stiffer or much softer than its load over the whole band.
.param b=0 vinject=0 iinject=0
Vcode0 code0_in 0 pwl(0 0 220n 0 220.1n {vdd})
Vcode1 code1_in 0 pwl(0 0 220n 0 220.1n {vdd})
Vcode2 code2_in 0 pwl(0 0 220n 0 220.1n {vdd})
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
* Each break runs amplifier side, current sense, series voltage, current sense, loop side, and its
* current goes in on the loop side. Each loop has tones of its own, all whole multiples of 1/(150 ns) so
* that each fits whole cycles into the windows and the lock-in keeps them apart, and the lowest sit below
* each crossover: common mode 13.3, 33.3, 60, 100 and 180 MHz, tail 20, 40, 73.3, 120 and 220 MHz,
* amplitude 6.67, 26.7, 53.3, 93.3 and 160 MHz.
.func cmtones() {sin(8.377580e+07*time)+sin(2.094395e+08*time)+sin(3.769911e+08*time)
+ +sin(6.283185e+08*time)+sin(1.130973e+09*time)}
.func tailtones() {sin(1.256637e+08*time)+sin(2.513274e+08*time)+sin(4.607669e+08*time)
+ +sin(7.539822e+08*time)+sin(1.382301e+09*time)}
.func amplitudetones() {sin(4.188790e+07*time)+sin(1.675516e+08*time)+sin(3.351032e+08*time)
+ +sin(5.864306e+08*time)+sin(1.005310e+09*time)}

* common mode, VBP into the PMOS gate resistors
Vcm_amp vbp_amp cm_amp 0
Bcm_v cm_loop cm_amp V={vinject*2m}*cmtones()
Vcm_loop cm_loop vbp_core 0
Bcm_i 0 cm_loop I={iinject*1u}*cmtones()

* tail, VBN into the NMOS gate resistors
Vtail_amp vbn_amp tail_amp 0
Btail_v tail_loop tail_amp V={vinject*2m}*tailtones()
Vtail_loop tail_loop vbn_core 0
Btail_i 0 tail_loop I={iinject*1u}*tailtones()

* amplitude, the tail reference current into the mirror's diode
Vamplitude_amp tailref_amp amplitude_amp 0
Bamplitude_v amplitude_loop amplitude_amp V={vinject*2m}*amplitudetones()
Vamplitude_loop amplitude_loop tailref_load 0
Bamplitude_i 0 amplitude_loop I={iinject*1u}*amplitudetones()

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
* run 1 injects voltages, run 2 currents, and run 0 nothing
foreach run 1 2 0
  alterparam vinject = 0
  alterparam iinject = 0
  set table = stability_reference.txt
  if $run = 1
    alterparam vinject = 1
    set table = stability_voltage.txt
  end
  if $run = 2
    alterparam iinject = 1
    set table = stability_current.txt
  end
  reset
  save cm_amp cm_loop tail_amp tail_loop amplitude_amp amplitude_loop
  save i(vcm_amp) i(vcm_loop) i(vtail_amp) i(vtail_loop) i(vamplitude_amp) i(vamplitude_loop)
  tran 4p 440n 60n 4p
  let cm_amp_v = v(cm_amp)
  let cm_loop_v = v(cm_loop)
  let cm_amp_i = i(vcm_amp)
  let cm_loop_i = i(vcm_loop)
  let tail_amp_v = v(tail_amp)
  let tail_loop_v = v(tail_loop)
  let tail_amp_i = i(vtail_amp)
  let tail_loop_i = i(vtail_loop)
  let amplitude_amp_v = v(amplitude_amp)
  let amplitude_loop_v = v(amplitude_loop)
  let amplitude_amp_i = i(vamplitude_amp)
  let amplitude_loop_i = i(vamplitude_loop)
  wrdata $table cm_amp_v cm_loop_v cm_amp_i cm_loop_i tail_amp_v tail_loop_v tail_amp_i tail_loop_i
+ amplitude_amp_v amplitude_loop_v amplitude_amp_i amplitude_loop_i
  destroy all
end
.endc
.end
