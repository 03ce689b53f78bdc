squall-tank power-down levels: three macros held in power-down from different starting states
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* one macro at code 3 and VT 0.6 V with its sequencer and divider load; PD, REF and CODE through kit
* buffers on the bench supply, PD high and REF low
.subckt pd_case high vdd vbench vdd_load
Xpddrv pd high vbench 0 sg13g2_buf_1
Xrefdrv ref 0 vbench 0 sg13g2_buf_1
Xcode0drv code0_in high vbench 0 sg13g2_buf_1
Xcode1drv code1_in high vbench 0 sg13g2_buf_1
Xcode2drv code2_in 0 vbench 0 sg13g2_buf_1
Vvt vt_in 0 0.6
Xsequencer ref pd pre ready vdd 0 sequencer_cells
Xmacro outp outn tankp tankn code0_in code1_in code2_in vt_in pd pre ready vdd vdd_load 0 macro_pins cvt=10p
.ends pd_case

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vload vdd_load 0 {vdd}
Vhigh high 0 {vdd}
Xop high vdd vbench vdd_load pd_case
Xlow high vdd vbench vdd_load pd_case
Xhigh high vdd vbench vdd_load pd_case

* Starting states: the supplies behind the power-down headers and the pbias mirror's source, at ground
* in one copy and at VDD in the other. The .ic holds them only through the operating point. The names
* are the extracted core's, and the post fails if a copy did not start where its line says.
.ic v(xlow.xmacro.xdut.xcore.xamplitude_asup)=0 v(xlow.xmacro.xdut.xcore.xamplitude_fsup)=0
+ v(xlow.xmacro.xdut.xcore.xbias_csup)=0 v(xlow.xmacro.xdut.xcore.xbias_trsup)=0
+ v(xlow.xmacro.xdut.xcore.xbias_vsup)=0 v(xlow.xmacro.xdut.xcore.xbias_pmir)=0
.ic v(xhigh.xmacro.xdut.xcore.xamplitude_asup)={vdd} v(xhigh.xmacro.xdut.xcore.xamplitude_fsup)={vdd}
+ v(xhigh.xmacro.xdut.xcore.xbias_csup)={vdd} v(xhigh.xmacro.xdut.xcore.xbias_trsup)={vdd}
+ v(xhigh.xmacro.xdut.xcore.xbias_vsup)={vdd} v(xhigh.xmacro.xdut.xcore.xbias_pmir)={vdd}

* Nothing oscillates, so the step may reach 10 ns. Every node is saved, so the output is interpolated
* onto 100 ns points to keep the file small.
.options method=gear reltol=1e-4 interp
.tran 100n 2u 0 10n

.control
set filetype=ascii
run
write pd_levels.raw
.endc
.end
