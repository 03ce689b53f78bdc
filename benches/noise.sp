squall-tank noise: Leeson estimate at code 3, VT 0.6 V
.include $ROOT/circuits/squall_tank.spice
* the resonator below is built from the schematic blocks, since the extracted vco_core is one flat cell
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/bank_unit.spice
.include $ROOT/circuits/varactor.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* ngspice has no periodic noise analysis, so the phase noise is an estimate built from three parts:
* the tank's Q, Rp and own noise factor from .ac and .noise on the resonator alone, the channel noise
* of the conducting pairs from .noise on one NMOS and one PMOS, and the running amplitude from a transient.

* Whole macro, woken with 30 ns of precharge
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Vvt vt 0 0.6
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=10p
.ic v(tankp)=0.65 v(tankn)=0.55

* Resonator and probes
* Both sit inside the .if so that the transient, run after resonator is set to 0, carries the macro
* alone. That cuts about a third of the run time.
.param resonator=1
.if (resonator == 1)

* resonator alone
* The same blocks around a second core whose pairs are held off (NMOS gates and sources at 0 V, PMOS
* gates at VDD). At the macro's own DC point the pairs carry the tail current and their negative
* conductance would hide the tank loss. The gate bias is left out. Its 200 kohm tank sense is stood
* in for by the two 100 kohm resistors that hold the tank at VDD/2. PDB is high, so the tank pull-ups are off.
* The resonator has no wiring of the drawn core, so its resonance sits above the macro's.
* Note that the kit's PSP gives the varactor induced gate noise while its quasi-static .ac shows none of
* the matching channel loss, so the resonator's noise factor reads near 2. It is kept, and the estimate
* leans high by up to 3 dB.
Xrcore rtankp rtankn rgn1 rgn2 rgp1 rgp2 0 0 vdd vdd vdd 0 core
Xrbank rtankp rtankn code0 code1 code2 0 vdd 0 cap_bank
Xrvaractor rtankp rtankn vt 0 vdd 0 varactor
Xrcoil rtankp rtankn coil
Xrbuffer rtankp rtankn routp routn 0 vdd vdd 0 output_buffer
Xrwires rtankp rtankn routp routn 0 wire_loads
Xrload routp routn vdd_load 0 divider_input
Rholdp rtankp rmid 100k
Rholdn rtankn rmid 100k
Vmid rmid 0 {vdd/2}
Idrive rtankn rtankp dc 0 ac 1

* channel noise probes
* Sized as the core's pairs. Each device carries half the code-3 tail current (0.68 mA) as a diode at
* DC, with its gate held at AC ground and its drain's AC current read by a noiseless controlled source.
.param ihalf=0.34m
Ibiasn vdd drainn {ihalf}
Lfeedn drainn gaten 1
Cgaten gaten 0 1
XMproben drainn gaten 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
Csensen drainn sensen 1
Vsensen sensen 0 0 ac 0
Hreadn readn 0 Vsensen 1

Ibiasp drainp 0 {ihalf}
Lfeedp drainp gatep 1
Cgatep gatep vdd 1
XMprobep drainp gatep vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
Csensep drainp sensep 1
Vsensep sensep 0 0 ac 0
Hreadp readp 0 Vsensep 1
.endif

.options reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* tank impedance and noise
ac lin 401 6g 14g
let zreal = real(v(rtankp, rtankn))
let zimag = imag(v(rtankp, rtankn))
wrdata noise_tank_z.txt zreal zimag
noise v(rtankp, rtankn) Idrive lin 401 6g 14g
setplot noise1
let tank_noise = onoise_spectrum
wrdata noise_tank_sv.txt tank_noise

* device channel noise near 10 GHz
op
let gm_nmos = @n.xmproben.nsg13_lv_nmos[gm]
let gm_pmos = @n.xmprobep.nsg13_lv_pmos[gm]
wrdata noise_probe_gm.txt gm_nmos gm_pmos
noise v(readn) Vsensen lin 5 8g 12g
setplot noise3
let nmos_noise = onoise_spectrum
noise v(readp) Vsensep lin 5 8g 12g
setplot noise5
let pmos_noise = onoise_spectrum
let nmos_noise = noise3.nmos_noise
wrdata noise_probe_id.txt nmos_noise pmos_noise

* running amplitude and frequency
destroy all
alterparam resonator = 0
reset
save tankp tankn
tran 2p 90n 68n 2p
let tank = v(tankp) - v(tankn)
wrdata noise_tran.txt tank
.endc
.end
