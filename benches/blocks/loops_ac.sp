* Loop gains of the tail-voltage and common-mode loops at the operating point without oscillation
.include $ROOT/benches/loads/divider_input.spice
* run with --param code=N --param vtune=V
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* macro, with VBN and VBP split between the amplifier output and the core
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn_core vbp_core pdb vdd vss core
Vbreakn vbn_core vbn dc 0 ac 0
Vbreakp vbp_core vbp dc 0 ac 0
Ibreakn 0 vbn_core dc 0 ac 0
Ibreakp 0 vbp_core dc 0 ac 0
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

.control
op

* Each loop gets a voltage and a current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2),
* because the amplifier's output impedance is not small against its load at high frequency.
alter Vbreakn acmag = 1
ac dec 40 100k 3g
let tv = -v(vbn) / v(vbn_core)
alter Vbreakn acmag = 0
alter Ibreakn acmag = 1
ac dec 40 100k 3g
let ti = i(Vbreakn) / (1 - i(Vbreakn))
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = abs(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac crossover when magnitude=1 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac dc_gain find magnitude at=100k
let margin = 180 + phase_at_crossover
echo "# tail-voltage loop crossover $&crossover margin $&margin dc_gain $&dc_gain"
wrdata loop_vbn.txt magnitude phase_deg

alter Ibreakn acmag = 0
alter Vbreakp acmag = 1
ac dec 40 100k 3g
let tv = -v(vbp) / v(vbp_core)
alter Vbreakp acmag = 0
alter Ibreakp acmag = 1
ac dec 40 100k 3g
let ti = i(Vbreakp) / (1 - i(Vbreakp))
let gain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let magnitude = abs(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac crossover when magnitude=1 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac dc_gain find magnitude at=100k
let margin = 180 + phase_at_crossover
echo "# common-mode loop crossover $&crossover margin $&margin dc_gain $&dc_gain"
wrdata loop_vbp.txt magnitude phase_deg
.endc
.end
