* Output buffer into the divider input stage, 9 to 11.5 GHz tank drive
.include $ROOT/benches/loads/divider_input.spice

Vdd vdd 0 {vdd}
Vdddiv vdddiv 0 {vdd}

* tank drive at the pins, 0.25 V peak per side through 25 ohm
Vmid mid 0 {vdd/2}
Vtankp srcp mid sin(0 0.25 10G 0 0 0)
Vtankn srcn mid sin(0 0.25 10G 0 0 180)
Rsrcp srcp tankp 25
Rsrcn srcn tankn 25

* active to 6 ns, then PD high to check that both outputs park low
Vpd pdsrc 0 pwl(0 0 6n 0 6.05n {vdd})
Rpd pdsrc pd 1k

Xbuffer tankp tankn outp outn pd vdd 0 output_buffer
Xdivider outp outn vdddiv 0 divider_input

* wire to the divider
Xwirep outp 0 cparasitic c=10f
Xwiren outn 0 cparasitic c=10f

.options reltol=1e-4
.control
save v(vdd) v(outp) v(outn) i(Vdd)

* 10 GHz, with the power-down tail
tran 0.2p 12n 0 1p
meas tran outp_max max v(outp) from=4n to=6n
meas tran outp_min min v(outp) from=4n to=6n
meas tran outn_max max v(outn) from=4n to=6n
meas tran outn_min min v(outn) from=4n to=6n
let swing_worst = min(outp_max - outp_min, outn_max - outn_min)
let swing_pct = 100 * swing_worst / v(vdd)[0]
echo swing_pct = $&swing_pct
meas tran t_first when v(outp)=v(outn) rise=10
meas tran t_last when v(outp)=v(outn) rise=50
let out_ghz = 40 / (t_last - t_first) / 1e9
echo out_ghz = $&out_ghz
meas tran idd_avg avg i(Vdd) from=4n to=6n
let buffer_mw = -idd_avg * v(vdd)[0] * 1e3
echo buffer_mw = $&buffer_mw
meas tran pdp_max max v(outp) from=11.5n to=12n
meas tran pdn_max max v(outn) from=11.5n to=12n
let pd_out_mv = 1e3 * max(pdp_max, pdn_max)
echo pd_out_mv = $&pd_out_mv

* band ends, active only
* The results are spoiled first, so a failed meas gives a negative swing, never the 10 GHz one.
alter @vpd[pwl] = [ 0 0 ]
alter @vtankp[sin] = [ 0 0.25 9e9 0 0 0 ]
alter @vtankn[sin] = [ 0 0.25 9e9 0 0 180 ]
tran 0.2p 5n 0 1p
let outp_max = 0
let outn_max = 0
let outp_min = 10
let outn_min = 10
meas tran outp_max max v(outp) from=3n to=5n
meas tran outp_min min v(outp) from=3n to=5n
meas tran outn_max max v(outn) from=3n to=5n
meas tran outn_min min v(outn) from=3n to=5n
let swing_9g_pct = 100 * min(outp_max - outp_min, outn_max - outn_min) / v(vdd)[0]
echo swing_9g_pct = $&swing_9g_pct

alter @vtankp[sin] = [ 0 0.25 11.5e9 0 0 0 ]
alter @vtankn[sin] = [ 0 0.25 11.5e9 0 0 180 ]
tran 0.2p 5n 0 1p
let outp_max = 0
let outn_max = 0
let outp_min = 10
let outn_min = 10
meas tran outp_max max v(outp) from=3n to=5n
meas tran outp_min min v(outp) from=3n to=5n
meas tran outn_max max v(outn) from=3n to=5n
meas tran outn_min min v(outn) from=3n to=5n
let swing_11g5_pct = 100 * min(outp_max - outp_min, outn_max - outn_min) / v(vdd)[0]
echo swing_11g5_pct = $&swing_11g5_pct
.endc
.end
