* Capacitor bank: unit and bank capacitance and Q at 10 GHz, power-down current

.param b0=0 b1=0 b2=0 unit_on=0 pdlevel=0 tankdc=0.6

Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank
Xunit unitp unitn en vddunit vss bank_unit

* supplies and static inputs
Vdd vdd 0 {vdd}
Vddunit vddunit 0 {vdd}
Vss vss 0 0
Vc0 code0_src 0 {vdd*b0}
Vc1 code1_src 0 {vdd*b1}
Vc2 code2_src 0 {vdd*b2}
Vpd pd_src 0 {vdd*pdlevel}
Ven en_src 0 {vdd*unit_on}
Rc0 code0_src code0 1k
Rc1 code1_src code1 1k
Rc2 code2_src code2 1k
Rpd pd_src pd 1k
Ren en_src en 1k

* differential drive at the tank level, one for the bank and one for the lone unit
Vtp drive_p 0 dc {tankdc} ac 0.5
Vtn drive_n 0 dc {tankdc} ac 0.5 180
Rtp drive_p tankp 10
Rtn drive_n tankn 10
Vup unit_drive_p 0 dc {tankdc} ac 0.5
Vun unit_drive_n 0 dc {tankdc} ac 0.5 180
Rup unit_drive_p unitp 10
Run unit_drive_n unitn 10

.options reltol=1e-4
.control
let cdiff = vector(8)
let qdiff = vector(8)
let unit_c = vector(2)
let unit_q = vector(2)

* sweep codes, the lone unit off for codes up to 3 and on above
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam unit_on = $&bit2
  reset
  ac lin 1 10G 10G
  let admittance = (v(drive_p) - v(tankp)) / 10 / (v(tankp) - v(tankn))
  let cdiff[$code] = real(imag(admittance) / (2 * pi * frequency))
  let qdiff[$code] = real(imag(admittance) / real(admittance))
  let admittance = (v(unit_drive_p) - v(unitp)) / 10 / (v(unitp) - v(unitn))
  let unit_c[bit2] = real(imag(admittance) / (2 * pi * frequency))
  let unit_q[bit2] = real(imag(admittance) / real(admittance))
  destroy all
end

* figures
let cff = cdiff * 1e15
foreach code 0 1 2 3 4 5 6 7
  let value = cff[$code]
  echo "bank_c_code$code = $&value"
  let value = qdiff[$code]
  echo "bank_q_code$code = $&value"
end
let unit_ff = unit_c * 1e15
let unit_off_ff = unit_ff[0]
let unit_on_ff = unit_ff[1]
let unit_step_ff = unit_on_ff - unit_off_ff
let unit_q_off = unit_q[0]
let unit_q_on = unit_q[1]
let bank_unit_ff = (cff[7] - cff[0]) / 7
let step_lo = cff[1] - cff[0]
let step_hi = cff[7] - cff[6]
echo "unit_off_ff = $&unit_off_ff"
echo "unit_on_ff = $&unit_on_ff"
echo "unit_step_ff = $&unit_step_ff"
echo "unit_q_off = $&unit_q_off"
echo "unit_q_on = $&unit_q_on"
echo "bank_unit_ff = $&bank_unit_ff"
echo "bank_step_code1_ff = $&step_lo"
echo "bank_step_code7_ff = $&step_hi"

* power-down current from a transient, code 7 and then code 0, tank parked at ground
alterparam pdlevel = 1
alterparam tankdc = 0
foreach code 7 0
  let bit = $code / 7
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  reset
  save i(Vdd) xbank.xu6.plate_p xbank.xu6.gate xbank.stack2 xbank.en2
  tran 1n 200n 0
  meas tran idd avg i(Vdd) from=100n to=200n
  let value = -idd * 1e9
  echo "bank_pd_idd_na_code$code = $&value"
  let value = v(xbank.xu6.plate_p)[199]
  echo "bank_pd_plate_v_code$code = $&value"
  let value = 1000 * max(max(abs(v(xbank.xu6.gate)[199]), abs(v(xbank.stack2)[199])), abs(v(xbank.en2)[199]))
  echo "bank_pd_gates_mv_code$code = $&value"
  destroy all
end
.endc
.end
