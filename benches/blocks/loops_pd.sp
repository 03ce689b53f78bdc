* Power-down supply current of the core, tail mirror, amplitude loop and gate bias, each on its own supply
.include $ROOT/benches/loads/divider_input.spice
.param code=7
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pdb vdd_core vss core
Xtail tail tailref code0 code1 code2 pd vdd_tail vss tail_mirror
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd_amplitude vss amplitude_loop
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd_bias vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt pd vdd vss varactor
Xcorewires gn1 gn2 gp1 gp2 tail vbn vbp tailref nbias pbias pdb vt vss core_wires
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd vss output_buffer
Xwires tankp tankn outp outn vss wire_loads
Xload outp outn vdd_load vss divider_input

* supplies, one for each of our blocks
Vdd vdd 0 {vdd}
Vcore vdd_core 0 {vdd}
Vtail vdd_tail 0 {vdd}
Vamplitude vdd_amplitude 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}

* pins held in power-down
Vpdsrc pdsrc 0 {vdd}
Rpd pdsrc pd 1k
Vpresrc presrc 0 {vdd}
Rpre presrc pre 1k
Vreadysrc readysrc 0 0
Rready readysrc ready 1k
Vc0 c0src 0 {code0*vdd}
Rc0 c0src code0 1k
Vc1 c1src 0 {code1*vdd}
Rc1 c1src code1 1k
Vc2 c2src 0 {code2*vdd}
Rc2 c2src code2 1k
Vvt vtsrc 0 0.6
Rvt vtsrc vt 1k
Cvt vt 0 10p

.control
foreach value 0 7
  alterparam code = $value
  reset
  tran 1n 400n
  meas tran core_na avg i(Vcore) from=300n to=400n
  meas tran tail_na avg i(Vtail) from=300n to=400n
  meas tran amplitude_na avg i(Vamplitude) from=300n to=400n
  meas tran bias_na avg i(Vbias) from=300n to=400n
  let core = -1e9 * core_na
  let tail = -1e9 * tail_na
  let amplitude = -1e9 * amplitude_na
  let bias = -1e9 * bias_na
  let total = core + tail + amplitude + bias
  echo "# code $value nA: core $&core tail $&tail amplitude $&amplitude bias $&bias total $&total"
  destroy all
end
.endc
.end
