* Start margin of the core at the amplitude loop's maximum, no oscillation, PRE low
.include $ROOT/benches/loads/divider_input.spice
* run with --param code=N --param vtune=V
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* macro, with the core block's tank pins split from the tank by zero-volt sources
Xcore corep coren gn1 gn2 gp1 gp2 tail vbn vbp pdb vdd vss core
Vsplitp tankp corep 0
Vsplitn tankn coren 0
Xtail tail tailref code0 code1 code2 pd vdd vss tail_mirror
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd vss amplitude_loop
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd vss gate_bias
Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xvaractor tankp tankn vt pd vdd vss varactor
Xcorewires gn1 gn2 gp1 gp2 tail vbn vbp tailref nbias pbias pdb vt vss core_wires
Xcoil tankp tankn coil
Xbuffer tankp tankn outp outn pd ready vdd vss output_buffer
Xwires tankp tankn outp outn vss wire_loads
Xload outp outn vdd_load vss divider_input

* pins
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}
Vpd pd 0 0
Vpre pre 0 0
Vready ready 0 {vdd}
Vc0 code0 0 {code0*vdd}
Vc1 code1 0 {code1*vdd}
Vc2 code2 0 {code2*vdd}
Vvt vt 0 {vtune}

* differential test current
Iinject tankn tankp dc 0 ac 1

.control
op
let itail = @n.xtail.xmbase.nsg13_lv_nmos[ids] + @n.xtail.xmbit0.nsg13_lv_nmos[ids] + @n.xtail.xmbit1.nsg13_lv_nmos[ids] + @n.xtail.xmbit2.nsg13_lv_nmos[ids]
let tank_dc = v(tankp)
let vbn_dc = v(vbn)
let vbp_dc = v(vbp)
let tail_dc = v(tail)
let tailref_dc = v(tailref)
let vdss = @n.xtail.xmbase.nsg13_lv_nmos[vdss]
print itail tank_dc vbn_dc vbp_dc tail_dc tailref_dc vdss
print @n.xamplitude.xmra.nsg13_lv_pmos[ids] @n.xamplitude.xmmin.nsg13_lv_pmos[ids] @n.xbias.xmrd.nsg13_lv_nmos[ids] @n.xtail.xmdiode.nsg13_lv_nmos[ids] v(xamplitude.st) v(xamplitude.asup)
ac lin 401 8e9 12e9
let vdiff = v(tankp) - v(tankn)
let ytotal = 1 / vdiff
let ycore = 0.5 * (i(Vsplitp) - i(Vsplitn)) / vdiff
let yrest = ytotal - ycore
let ytotalim = imag(ytotal)
meas ac f_zero when ytotalim=0 cross=1
let index = 0
let count = length(frequency)
let best = 1e9
let pick = 0
while index < count
  let gap = abs(frequency[index] - f_zero)
  if gap < best
    let best = gap
    let pick = index
  end
  let index = index + 1
end
let g_core = real(ycore[pick])
let g_rest = real(yrest[pick])
let margin = -g_core / g_rest
let coupling_n = real(v(gn1)[pick] / (v(coren)[pick] - v(corep)[pick]) * 2)
let coupling_p = real(v(gp1)[pick] / (v(coren)[pick] - v(corep)[pick]) * 2)
print coupling_n coupling_p
print f_zero g_core g_rest margin
.endc
.end
