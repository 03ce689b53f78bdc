* Varactor: differential capacitance against VT, small-signal and at a 0.6 V peak swing

.param vtune=0.6 swing=0.3
.param fdrive=10G

Xvar tankp tankn vt vss varactor

* supplies
Vss vss 0 0

* tune input through the loop filter's last pole
Vt vt_src 0 {vtune}
Rt vt_src vt 1k
Ct vt 0 10p

* differential drive at the tank level
Vtp drive_p 0 dc 0.6 ac 0.5 sin(0.6 {swing} {fdrive} 0 0 0)
Vtn drive_n 0 dc 0.6 ac 0.5 180 sin(0.6 {swing} {fdrive} 0 0 180)
Rtp drive_p tankp 10
Rtn drive_n tankn 10

.control
let points = 9
let vt_list = vector(points) * 0.1 + 0.2
let c_small = vector(points)
let c_large = vector(points)
let q_small = vector(points)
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
* The gate bias network settles in about 10 ns, so the window starts after 14 ns.
  tran 0.25p 15n 14n 1p
  linearize v(drive_p) v(tankp) v(tankn)
  let vdiff = v(tankp) - v(tankn)
  let current = (v(drive_p) - v(tankp)) / 10
  let phase = omega * time
  let v_re = mean(vdiff * cos(phase))
  let v_im = mean(vdiff * sin(phase))
  let i_re = mean(current * cos(phase))
  let i_im = mean(current * sin(phase))
* Phasors are taken as re - j*im, so Im(I/V) is as below
  let denominator = v_re * v_re + v_im * v_im
  let y_im = (i_re * v_im - i_im * v_re) / denominator
  let c_large[k] = y_im / omega
  let swing_large[k] = 2 * sqrt(denominator)
  destroy all
  let k = k + 1
end

* figures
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
  let k = k + 1
end
let var_min_ff = c_large_ff[0]
let var_max_ff = c_large_ff[8]
let var_span_ff = var_max_ff - var_min_ff
let var_span_small_ff = c_small_ff[8] - c_small_ff[0]
let var_swing_v = swing_large[4]
echo "var_min_ff = $&var_min_ff"
echo "var_max_ff = $&var_max_ff"
echo "var_span_ff = $&var_span_ff"
echo "var_span_small_ff = $&var_span_small_ff"
echo "var_swing_v = $&var_swing_v"

* midpoint of the large-signal curve
let c_half = (var_min_ff + var_max_ff) / 2
let var_mid_v = -1
let k = 0
while k < points - 1
  if c_large_ff[k] < c_half
    if c_large_ff[k + 1] >= c_half
      let var_mid_v = vt_list[k] + 0.1 * (c_half - c_large_ff[k]) / (c_large_ff[k + 1] - c_large_ff[k])
    end
  end
  let k = k + 1
end
echo "var_mid_v = $&var_mid_v"
.endc
.end
