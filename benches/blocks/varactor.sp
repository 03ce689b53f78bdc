* Varactor: differential C-V at 10 GHz, gate settling after a VT step, power-down current

.param vtune=0.6 vstep=0 cpin=10p swing=0.225 pdlevel=0
.param fdrive=10G

Xvar tankp tankn vt pd vdd vss varactor

* supplies and power-down
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd_src 0 {vdd*pdlevel}
Rpd pd_src pd 1k

* tune input, 10 pF at the pin where VT is static and 0.5 pF in the step run
Vt vt_src 0 pwl(0 {vtune} 5n {vtune} 5.05n {vtune+vstep})
Rt vt_src vt 1k
Ct vt 0 {cpin}

* differential drive at the tank level
Vtp drive_p 0 dc 0.6 ac 0.5 sin(0.6 {swing} {fdrive} 0 0 0)
Vtn drive_n 0 dc 0.6 ac 0.5 180 sin(0.6 {swing} {fdrive} 0 0 180)
Rtp drive_p tankp 10
Rtn drive_n tankn 10

.options reltol=1e-4
.control
let points = 17
let vt_list = vector(points) * 0.05 + 0.2
let c_small = vector(points)
let c_large = vector(points)
let q_small = vector(points)
let q_large = vector(points)
let swing_large = vector(points)
let omega = 2 * pi * 10e9

let k = 0
while k < points
  let value = vt_list[k]
  alterparam vtune = $&value
  reset

* small signal
  ac lin 1 10G 10G
  let admittance = (v(drive_p) - v(tankp)) / 10 / (v(tankp) - v(tankn))
  let c_small[k] = real(imag(admittance) / omega)
  let q_small[k] = real(imag(admittance) / real(admittance))
  destroy all

* large signal over the last ten periods
* The gates' mean level shifts while the swing builds and returns through the bias dividers in
* about 2 ns, so the window starts at 14 ns.
  tran 0.25p 15n 14n 1p
  linearize v(drive_p) v(tankp) v(tankn)
  let vdiff = v(tankp) - v(tankn)
  let current = (v(drive_p) - v(tankp)) / 10
  let phase = omega * time
  let v_re = mean(vdiff * cos(phase))
  let v_im = mean(vdiff * sin(phase))
  let i_re = mean(current * cos(phase))
  let i_im = mean(current * sin(phase))
* Phasors are taken as re - j*im, so Im(I/V) and Re(I/V) are as below
  let denominator = v_re * v_re + v_im * v_im
  let y_im = (i_re * v_im - i_im * v_re) / denominator
  let y_re = (i_re * v_re + i_im * v_im) / denominator
  let c_large[k] = y_im / omega
  let q_large[k] = y_im / y_re
  let swing_large[k] = 2 * sqrt(denominator)
  destroy all
  let k = k + 1
end

* C-V table, differential
let c_small_ff = c_small * 1e15
let c_large_ff = c_large * 1e15
let k = 0
while k < points
  let millivolts = vt_list[k] * 1000
  let value = c_small_ff[k]
  echo "var_c_small_$&millivolts = $&value"
  let value = c_large_ff[k]
  echo "var_c_large_$&millivolts = $&value"
  let value = q_small[k]
  echo "var_q_small_$&millivolts = $&value"
  let value = q_large[k]
  echo "var_q_large_$&millivolts = $&value"
  let k = k + 1
end
let var_min_ff = c_large_ff[0]
let var_max_ff = c_large_ff[points - 1]
let var_span_ff = var_max_ff - var_min_ff
let var_span_small_ff = c_small_ff[points - 1] - c_small_ff[0]
let var_swing_v = swing_large[8]
let var_q_min = vecmin(q_large)
echo "var_min_ff = $&var_min_ff"
echo "var_max_ff = $&var_max_ff"
echo "var_span_ff = $&var_span_ff"
echo "var_span_small_ff = $&var_span_small_ff"
echo "var_swing_v = $&var_swing_v"
echo "var_q_min = $&var_q_min"

* midpoint of the large-signal curve
let c_half = (var_min_ff + var_max_ff) / 2
let var_mid_v = -1
let k = 0
while k < points - 1
  if c_large_ff[k] < c_half
    if c_large_ff[k + 1] >= c_half
      let var_mid_v = vt_list[k] + 0.05 * (c_half - c_large_ff[k]) / (c_large_ff[k + 1] - c_large_ff[k])
    end
  end
  let k = k + 1
end
echo "var_mid_v = $&var_mid_v"

* gate settling after a 0.1 V VT step at 5 ns, tank held still
* The step is placed on the steep part of the C-V curve, where the channel couples most into the gate.
let value = var_mid_v - 0.05
alterparam vtune = $&value
alterparam vstep = 0.1
alterparam cpin = 0.5p
alterparam swing = 0
reset
save xvar.gate_p
tran 1p 20n 0 10p
let gate = v(xvar.gate_p)
meas tran gate_before find gate at=4.9n
meas tran gate_final find gate at=20n
let deviation = abs(gate - gate_final)
meas tran kick max deviation from=5n to=20n
let var_gate_kick_mv = kick * 1000
let half = kick / 2
let tail = kick / (2 * exp(1))
meas tran t_half when deviation=half fall=last
meas tran t_tail when deviation=tail fall=last
let var_gate_tau_ns = (t_tail - t_half) * 1e9
meas tran t_settle when deviation=1m fall=last
let var_gate_settle_ns = (t_settle - 5n) * 1e9
let var_gate_bias_v = gate_before
echo "var_gate_bias_v = $&var_gate_bias_v"
echo "var_gate_kick_mv = $&var_gate_kick_mv"
echo "var_gate_tau_ns = $&var_gate_tau_ns"
echo "var_gate_settle_ns = $&var_gate_settle_ns"
destroy all

* power-down supply current from a transient
alterparam vstep = 0
alterparam pdlevel = 1
reset
save i(Vdd) xvar.gate_p xvar.gate_n xvar.divtop
tran 1n 200n 0
meas tran idd avg i(Vdd) from=100n to=200n
let var_pd_idd_na = -idd * 1e9
let var_pd_gate_mv = 1000 * max(abs(v(xvar.gate_p)[199]), abs(v(xvar.gate_n)[199]))
echo "var_pd_idd_na = $&var_pd_idd_na"
echo "var_pd_gate_mv = $&var_pd_gate_mv"
.endc
.end
