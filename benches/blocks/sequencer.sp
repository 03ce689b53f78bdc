* Sequencer wake-up timing, RTL in d_cosim beside the synthesised cells
.include $ROOT/benches/loads/sequencer_cosim.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* 100 MHz reference and PD, each through a kit buffer
Vrefsrc refsrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rrefsrc refsrc refin 50
Xrefdrv ref refin vdd 0 sg13g2_buf_1
Vpdsrc pdsrc 0 pwl(0 0 1n 0 1.05n {vdd} 46n {vdd} 46.05n 0)
Rpdsrc pdsrc pdin 50
Xpddrv pd pdin vdd 0 sg13g2_buf_1

* PD falls 1 ns after the REF rising edge at 45 ns
Xrtl ref pd pre ready vdd 0 sequencer_cosim
Xcells ref pd gates_pre gates_ready vdd 0 sequencer_cells

.options method=gear reltol=1e-4
.control
save v(vdd) v(ref) v(pd) v(pre) v(ready) v(gates_pre) v(gates_ready)
tran 5p 260n 0 20p
meas tran vdd_level avg v(vdd) from=0 to=1n
let half = vdd_level / 2
meas tran pd_fall when v(pd)=half fall=1
meas tran pre_fall when v(pre)=half fall=1
meas tran ready_rise when v(ready)=half rise=1
meas tran gates_pre_fall when v(gates_pre)=half fall=1
meas tran gates_ready_rise when v(gates_ready)=half rise=1
let pre_fall_ns = (pre_fall - pd_fall) * 1e9
let ready_ns = (ready_rise - pd_fall) * 1e9
let gates_pre_fall_ns = (gates_pre_fall - pd_fall) * 1e9
let gates_ready_ns = (gates_ready_rise - pd_fall) * 1e9
echo pre_fall_ns = $&pre_fall_ns
echo ready_ns = $&ready_ns
echo gates_pre_fall_ns = $&gates_pre_fall_ns
echo gates_ready_ns = $&gates_ready_ns
.endc
.end
