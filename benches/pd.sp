squall-tank power-down: supply current by block with PD high and REF running
.include $ROOT/benches/loads/open_frame.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Every block of the macro and the sequencer cells sit on a source of their own at the same level, so the
* current splits by block. The divider and the REF and PD drivers have their own supplies and are not counted.
Vcore vdd_core 0 {vdd}
Vtail vdd_tail 0 {vdd}
Vamplitude vdd_amplitude 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vvaractor vdd_varactor 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbench vbench 0 {vdd}

* code 7 and VT 1.0 V, the worst case for the bank and varactor gating
Vcode0 code0_in 0 {vdd}
Vcode1 code1_in 0 {vdd}
Vcode2 code2_in 0 {vdd}
Vvt vt_in 0 1.0

* REF at 100 MHz and PD held high, each through a kit buffer on the bench supply
Vrefsrc refsrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rrefsrc refsrc refin 50
Xrefdrv ref refin vbench 0 sg13g2_buf_1
Vpdsrc pdin 0 {vdd}
Xpddrv pd_in pdin vbench 0 sg13g2_buf_1

Xsequencer ref pd pre ready vdd_logic 0 sequencer_cells
Xcore tankp tankn code0 code1 code2 vt pd pre tankp tankn vbn vbn vbp vbp tailref tailref
+ vdd_core vdd_tail vdd_amplitude vdd_bias vdd_bank vdd_varactor 0 core_open

* The 1 ns print step only lifts ngspice's default step limit, because nothing oscillates. The current
* comes from the transient and not from the operating point, which can leave the flip-flops metastable.
.options method=gear reltol=1e-4
.save v(ref) v(outp) v(outn) v(ready) i(vcore) i(vtail) i(vamplitude) i(vbias) i(vbank) i(vvaractor)
+ i(vbuffer) i(vlogic)
.tran 1n 305n

.control
set wr_vecnames
set wr_singlescale
run
let core = -i(vcore)
let tail = -i(vtail)
let amplitude = -i(vamplitude)
let bias = -i(vbias)
let bank = -i(vbank)
let varactor = -i(vvaractor)
let buffer = -i(vbuffer)
let logic = -i(vlogic)
wrdata pd_idle.txt ref core tail amplitude bias bank varactor buffer logic outp outn ready
.endc
.end
