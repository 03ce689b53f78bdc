squall-tank active power at the band ends: code 0 at VT 0.2 V and code 7 at VT 1.0 V
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The macro's power and the sequencer's are taken in separate runs of this deck and added. With the
* sequencer cells at transistor level in the oscillator's run, each band end took over 20 minutes at the
* oscillator's step limit, while the cells alone need no step limit.
.param bit=0 tune=0.2 logic=0

* supplies
* The macro and the sequencer cells are counted. The divider and the REF and PD drivers are not.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vload vdd_load 0 {vdd}
Vbench vbench 0 {vdd}

.if (logic == 0)
* macro at one band end, woken with 30 ns of precharge and read from 100 to 116 ns, once the amplitude
* loop has settled: from 62 ns it still read the tail current of the overshoot after PRE
Vcode0 code0 0 {bit*vdd}
Vcode1 code1 0 {bit*vdd}
Vcode2 code2 0 {bit*vdd}
Vvt vt 0 {tune}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=1f
.ic v(tankp)=0.65 v(tankn)=0.55
.else
* sequencer cells, REF at 100 MHz and PD falling at 6 ns, each through a kit buffer on the bench supply
Vrefsrc refsrc 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rrefsrc refsrc refin 50
Xrefdrv ref refin vbench 0 sg13g2_buf_1
Vpdsrc pdsrc 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
Rpdsrc pdsrc pdin 50
Xpddrv pd pdin vbench 0 sg13g2_buf_1
Xsequencer ref pd pre ready vdd_logic 0 sequencer_cells
* PRE and READY wiring into the macro
Xpreload pre 0 cparasitic c=10f
Xreadyload ready 0 cparasitic c=10f
.endif

.options reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  let bit = $code % 2
  let tune = 0.2 + 0.8 * bit
  alterparam bit = $&bit
  alterparam tune = $&tune
  reset
  save v(tankp) v(tankn) v(vdd) i(vdd)
  tran 4p 116n 98n 4p
  let tank = v(tankp) - v(tankn)
  let power = -v(vdd) * i(vdd)
  set table = power_code{$code}.txt
  wrdata $table tank power
  destroy all
end

alterparam logic = 1
reset
save v(vdd_logic) i(vlogic) v(pd) v(ready)
tran 0.1n 210n
let power = -v(vdd_logic) * i(vlogic)
wrdata power_logic.txt power pd ready
.endc
.end
