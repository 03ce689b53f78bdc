* Output buffer into the divider input stage: swing, start and park with READY and PD, power
.include $ROOT/benches/loads/divider_input.spice

.param fdrive=10G tankcm={0.564*vdd}
* 0.45 V differential peak at 1.2 V, scaled with the supply as the amplitude loop's target is
.param drive={0.1875*vdd}
* READY and PD pin waveforms, the default is the sequence of the main run
.param t_pd_fall=1n t_ready_rise=50n t_ready_fall=60n t_ready_again=71n t_pd_rise=76n

Vdd vdd 0 {vdd}
Vdddiv vdddiv 0 {vdd}

* tank drive through 25 ohm a side
Vmid mid 0 {tankcm}
Vtankp srcp mid dc 0 ac 0.5 sin(0 {drive} {fdrive} 0 0 0)
Vtankn srcn mid dc 0 ac 0.5 180 sin(0 {drive} {fdrive} 0 0 180)
Rsrcp srcp tankp 25
Rsrcn srcn tankn 25

* controls through 1 kohm with 50 ps edges
Vpd pdsrc 0 pwl(0 {vdd} {t_pd_fall} {vdd} {t_pd_fall+50p} 0 {t_pd_rise} 0 {t_pd_rise+50p} {vdd})
Rpd pdsrc pd 1k
Vready readysrc 0 pwl(0 0 {t_ready_rise} 0 {t_ready_rise+50p} {vdd} {t_ready_fall} {vdd} {t_ready_fall+50p} 0
+ {t_ready_again} 0 {t_ready_again+50p} {vdd})
Rready readysrc ready 1k

Xbuffer tankp tankn outp outn pd ready vdd 0 output_buffer
Xdivider outp outn vdddiv 0 divider_input

* wire to the divider
Xwirep outp 0 cparasitic c=10f
Xwiren outn 0 cparasitic c=10f

.csparam supply={vdd}
.options reltol=1e-4
.control
save v(vdd) v(outp) v(outn) v(ready) v(pd) i(Vdd) v(srcp) v(tankp) v(tankn) xbuffer.tail xbuffer.gnp

* stage 1 tail at the running operating point
alter @Vpd[pwl] = [ 0 0 1 0 ]
alter @Vready[pwl] = [ 0 $&supply 1 $&supply ]
op
let tail_vds = v(xbuffer.tail)
let tail_vdss = @n.xbuffer.xmtail.nsg13_lv_nmos[vdss]
let tail_margin_mv = 1000 * (tail_vds - tail_vdss)
let tail_ua = 1e6 * @n.xbuffer.xmtail.nsg13_lv_nmos[ids]
let buffer_op_mw = -1000 * i(Vdd) * supply
echo "tail_vds = $&tail_vds"
echo "tail_vdss = $&tail_vdss"
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_ua = $&tail_ua"
echo "buffer_op_mw = $&buffer_op_mw"

* capacitance that the input puts across the tank
ac lin 1 10G 10G
let admittance = (v(srcp) - v(tankp)) / 25 / (v(tankp) - v(tankn))
let input_ff = real(imag(admittance) / (2 * pi * frequency)) * 1e15
let input_q = real(imag(admittance) / real(admittance))
let input_kohm = 1 / real(admittance) / 1000
echo "input_ff = $&input_ff"
echo "input_q = $&input_q"
echo "input_kohm = $&input_kohm"
destroy all

* swing over the band, running from the start
* The driver gates settle through 10k in about 3 ns after the operating point, so the window
* starts at 12 ns. Failed measurements leave the spoiled values below, so a swing never reads
* from another run.
foreach tenths 90 100 112 116
  let frequency = $tenths * 1e8
  alterparam fdrive = $&frequency
  reset
  alter @Vpd[pwl] = [ 0 0 1 0 ]
  alter @Vready[pwl] = [ 0 $&supply 1 $&supply ]
  tran 1p 14n 0 1p
  let outp_max = 0
  let outn_max = 0
  let outp_min = 10
  let outn_min = 10
  meas tran outp_max max v(outp) from=12n to=14n
  meas tran outp_min min v(outp) from=12n to=14n
  meas tran outn_max max v(outn) from=12n to=14n
  meas tran outn_min min v(outn) from=12n to=14n
  meas tran tail_min min v(xbuffer.tail) from=12n to=14n
  let value = 100 * min(outp_max - outp_min, outn_max - outn_min) / supply
  echo "swing_pct_f$tenths = $&value"
  let value = 1000 * tail_min
  echo "tail_min_mv_f$tenths = $&value"
  destroy all
end

* main run at 10 GHz: PD falls, READY rises, falls and rises again, then PD rises with READY high
* READY comes 49 ns after PD here against 170 ns in the macro. At slow the drivers' gate bias
* reaches its running level only about 45 ns after PD falls, so this start is the harder one.
alterparam fdrive = 10e9
reset
tran 1p 88n 0 1p
let highest = (v(outp) + v(outn)) / 2 + abs(v(outp) - v(outn)) / 2
let lowest = (v(outp) + v(outn)) / 2 - abs(v(outp) - v(outn)) / 2
let difference = v(outp) - v(outn)
let half = supply / 2
let quarter = supply / 4

* parked before READY, with the driver gate bias already at its running level
meas tran before_max max highest from=1.5n to=50n
let pre_ready_mv = 1000 * before_max
echo "pre_ready_mv = $&pre_ready_mv"
meas tran gate_hold avg v(xbuffer.gnp) from=49n to=50n
meas tran gate_run avg v(xbuffer.gnp) from=57n to=58n
let hold_bias_offset_mv = 1000 * (gate_hold - gate_run)
echo "hold_bias_offset_mv = $&hold_bias_offset_mv"

* settled swing and power
meas tran outp_max max v(outp) from=56n to=58n
meas tran outp_min min v(outp) from=56n to=58n
meas tran outn_max max v(outn) from=56n to=58n
meas tran outn_min min v(outn) from=56n to=58n
let swing_pct = 100 * min(outp_max - outp_min, outn_max - outn_min) / supply
echo "swing_pct = $&swing_pct"
meas tran t_first when difference=0 rise=1 from=56n
meas tran t_last when difference=0 rise=21 from=56n
let out_ghz = 20 / (t_last - t_first) / 1e9
echo "out_ghz = $&out_ghz"
meas tran idd_avg avg i(Vdd) from=56n to=58n
let buffer_mw = -idd_avg * supply * 1e3
echo "buffer_mw = $&buffer_mw"
meas tran diff_max max difference from=56n to=58n
meas tran diff_min min difference from=56n to=58n
meas tran common_settled max lowest from=56n to=58n

* start after READY, each of the first twenty periods after the first output edge against the
* settled differential swing
meas tran t_release when v(ready)=half rise=1
meas tran t_edge when highest=quarter rise=1 from=50n
let start_delay_ns = (t_edge - t_release) * 1e9
echo "start_delay_ns = $&start_delay_ns"
let settled_pp = diff_max - diff_min
let start_pp_pct = 1000
let k = 0
while k < 20
  let window_start = t_edge + 0.1n + k * 0.1n
  let window_stop = window_start + 0.1n
  meas tran window_max max difference from=$&window_start to=$&window_stop
  meas tran window_min min difference from=$&window_start to=$&window_stop
  let value = 100 * (window_max - window_min) / settled_pp
  if value < start_pp_pct
    let start_pp_pct = value
  end
  let k = k + 1
end
echo "start_pp_pct = $&start_pp_pct"
let window_stop = t_release + 3n
meas tran common_start max lowest from=$&t_release to=$&window_stop
let start_common_mv = 1000 * (common_start - common_settled)
echo "start_common_mv = $&start_common_mv"

* parking after READY falls and after PD rises with READY still high
meas tran t_ready_low when v(ready)=half fall=1
meas tran t_parked when highest=0.05 fall=last from=60n to=71n
let park_ready_ns = (t_parked - t_ready_low) * 1e9
echo "park_ready_ns = $&park_ready_ns"
meas tran t_pd_high when v(pd)=half rise=1
meas tran t_parked_pd when highest=0.05 fall=last from=76n to=88n
let park_pd_ns = (t_parked_pd - t_pd_high) * 1e9
echo "park_pd_ns = $&park_pd_ns"
destroy all

* power-down supply current from a transient, tank parked at ground
alterparam drive = 0
alterparam tankcm = 0
reset
alter @Vpd[pwl] = [ 0 $&supply 1 $&supply ]
alter @Vready[pwl] = [ 0 0 1 0 ]
tran 1n 200n 0
meas tran idd_pd avg i(Vdd) from=100n to=200n
let buffer_pd_na = -idd_pd * 1e9
echo "buffer_pd_na = $&buffer_pd_na"
.endc
.end
