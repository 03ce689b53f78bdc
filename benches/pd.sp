squall-tank power-down: supply current with PD high and REF running
.include $ROOT/circuits/cap_bank.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* The analog macro and the sequencer cells sit on separate sources at the same level, so the current splits by
* block. The divider and the REF and PD drivers have their own supplies and are not counted.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vbench 0 {vdd}

* code 7 and VT 1.0 V, the worst case for the bank and varactor gating
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vvt vt 0 1.0

* REF at 100 MHz and PD held high, each through a kit buffer on the bench supply
Vrefsrc refsrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rrefsrc refsrc refin 50
Xrefdrv ref refin vbench 0 sg13g2_buf_1
Vpdsrc pdin 0 {vdd}
Xpddrv pd pdin vbench 0 sg13g2_buf_1

Xsequencer ref pd pre ready vdd_logic 0 sequencer_cells
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=10p

* The 1 ns print step only lifts ngspice's default step limit, because nothing oscillates. The current
* comes from the transient and not from the operating point, which can leave the flip-flops metastable.
.options method=gear reltol=1e-4
.save v(ref) v(outp) v(outn) v(ready) i(vdd) i(vlogic)
.tran 1n 305n

.control
set wr_vecnames
set wr_singlescale
run
let analog = -i(vdd)
let logic = -i(vlogic)
wrdata pd_idle.txt ref analog logic outp outn ready
.endc
.end
