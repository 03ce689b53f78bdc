* Output buffer into the divider input stage, 10 GHz tank drive
.include $ROOT/benches/loads/divider_input.spice

Vdd vdd 0 {vdd}
Vdddiv vdddiv 0 {vdd}

* tank drive at the pins, 0.3 V peak per side through 25 ohm
Vtankp srcp 0 sin({vdd/2} 0.3 10G 0 0 0)
Vtankn srcn 0 sin({vdd/2} 0.3 10G 0 0 180)
Rsrcp srcp tankp 25
Rsrcn srcn tankn 25

* active to 6 ns, then PD high to check that both outputs park low
Vpd pdsrc 0 pwl(0 0 6n 0 6.05n {vdd})
Rpd pdsrc pd 1k

Xbuffer tankp tankn outp outn pd vdd 0 output_buffer
Xdivider outp outn vdddiv 0 divider_input

.options reltol=1e-4
.control
save v(vdd) v(outp) v(outn) i(Vdd)
tran 0.2p 9n 0 1p
meas tran outp_max max v(outp) from=4n to=6n
meas tran outp_min min v(outp) from=4n to=6n
meas tran outn_max max v(outn) from=4n to=6n
meas tran outn_min min v(outn) from=4n to=6n
let swing_p = outp_max - outp_min
let swing_n = outn_max - outn_min
let swing_worst = min(swing_p, swing_n)
let swing_pct = 100 * swing_worst / v(vdd)[0]
echo swing_pct = $&swing_pct
meas tran t_first when v(outp)=v(outn) rise=10
meas tran t_last when v(outp)=v(outn) rise=50
let out_ghz = 40 / (t_last - t_first) / 1e9
echo out_ghz = $&out_ghz
meas tran idd_avg avg i(Vdd) from=4n to=6n
let buffer_mw = -idd_avg * v(vdd)[0] * 1e3
echo buffer_mw = $&buffer_mw
meas tran pdp_max max v(outp) from=8.5n to=9n
meas tran pdn_max max v(outn) from=8.5n to=9n
let pd_out_mv = 1e3 * max(pdp_max, pdn_max)
echo pd_out_mv = $&pd_out_mv
.endc
.end
