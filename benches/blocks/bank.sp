* Capacitor bank: differential capacitance and Q at 10 GHz for each code

.param b0=0 b1=0 b2=0 pdlevel=0 tankdc=0.6
.include $ROOT/circuits/cap_bank.spice

Xbank tankp tankn code0 code1 code2 pd vdd vss cap_bank

* supplies and static inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Vc0 code0_src 0 {vdd*b0}
Vc1 code1_src 0 {vdd*b1}
Vc2 code2_src 0 {vdd*b2}
Vpd pd_src 0 {vdd*pdlevel}
Rc0 code0_src code0 1k
Rc1 code1_src code1 1k
Rc2 code2_src code2 1k
Rpd pd_src pd 1k

* differential drive at the tank level
Vtp drive_p 0 dc {tankdc} ac 0.5
Vtn drive_n 0 dc {tankdc} ac 0.5 180
Rtp drive_p tankp 10
Rtn drive_n tankn 10

.control
let cdiff = vector(8)
let qdiff = vector(8)

* sweep codes
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac lin 1 10G 10G
  let current = (v(drive_p) - v(tankp)) / 10
  let admittance = current / (v(tankp) - v(tankn))
  let cap = imag(admittance) / (2 * pi * frequency)
  let q = imag(admittance) / real(admittance)
  let cdiff[$code] = real(cap)
  let qdiff[$code] = real(q)
  destroy all
end

* figures
let cff = cdiff * 1e15
foreach code 0 1 2 3 4 5 6 7
  let value = cff[$code]
  echo "bank_c_code$code = $&value"
end
foreach code 1 2 3 4 5 6 7
  let value = qdiff[$code]
  echo "bank_q_code$code = $&value"
end
let bank_off_ff = cff[0] / 7
let bank_unit_ff = (cff[7] - cff[0]) / 7
let step_lo = cff[1] - cff[0]
let step_hi = cff[7] - cff[6]
echo "bank_off_ff = $&bank_off_ff"
echo "bank_unit_ff = $&bank_unit_ff"
echo "bank_step_code1_ff = $&step_lo"
echo "bank_step_code7_ff = $&step_hi"

* power-down leakage, code 7 with the tank pulled to ground
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam pdlevel = 1
alterparam tankdc = 0
reset
op
let leak_na = -i(vdd) * 1e9
let plate_v = v(xbank.xu6.plate_p)
echo "bank_pd_idd_na = $&leak_na"
echo "bank_pd_plate_v = $&plate_v"
.endc
.end
