* Wake-up frame: macro, sequencer in d_cosim, REF and PD through kit cells
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice
.include $ROOT/benches/loads/sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vbench 0 {vdd}

* fine tune through 1 kohm and 10 pF; the deck sets CODE and PD at pdsrc
Vvt vt 0 0.6

* REF at 100 MHz with rising edges at 5 ns and every 10 ns after, REF and PD through kit buffers on the
* bench supply
Vrefsrc refsrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rrefsrc refsrc refin 50
Xrefdrv ref refin vbench 0 sg13g2_buf_1
Rpdsrc pdsrc pdin 50
Xpddrv pd pdin vbench 0 sg13g2_buf_1

Xsequencer ref pd pre ready vdd 0 sequencer_cosim
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=10p

* start-up noise
* ngspice devices are silent in transient and the tank leaves power-down exactly balanced, so a seeded
* random current of about the tank's own thermal noise in a 5 GHz band (0.4 uA rms held for 100 ps)
* starts the oscillation. Holding each value for 10 ps instead made the run 40% longer.
Inoise tankp tankn dc 0 trrandom(2 100p 0 0.4u 0)

* The trapezoidal rule at a 4 ps step reads the frequency about 0.5% low, which the post takes out at the
* run's own steps. The noise source's breakpoints every 100 ps and the REF edges keep many steps shorter,
* so 4 ps saves only about 8% here against 40% in the core bench.
.options reltol=1e-4
.save v(tankp) v(tankn) v(outp) v(outn) v(pd) v(ready)
