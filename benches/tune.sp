squall-tank tune: every code against VT
.include $ROOT/circuits/squall_tank.spice
.include $ROOT/benches/loads/divider_input.spice
.include $ROOT/benches/loads/macro_pins.spice

* The macro wakes once with 30 ns of precharge. From 90 ns, once the wake has settled at every corner, the
* code counts up every period (from 50 ns, code 0 was read while its envelope still fell). VT runs up through
* its eight points, closest near the C-V step, at even codes and down through them at odd codes, so a code
* changes with VT held. The first point of a code is read 32 ns after the switch: after the switch from code
* 3 to 4, which turns every bank bit, the amplitude loop (time constant about 22 ns at slow) still moved the
* envelope by 1.3% in the window at 20 ns. Every point is read in the last 2 ns before the next step. A VT
* step couples into the varactor gates, whose bias relaxes with a 2.2 ns time constant and draws the pin
* through its 1 kohm, so each point holds 10 ns: at 4.5 ns the pin was still 3.4 to 4.2 mV off when its
* window opened, and at 8 ns 1.2 to 1.4 mV after the 0.15 V step to 1.0 V at fast.
.param first=90n settle=24n point=10n
.param period={settle+8*point} edge=0.1n

Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vpd pd 0 0
Vpre pre_source 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre pre_source pre 1k
Vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rready ready_source ready 1k

* Code counter. Its edges come 0.5 ns after a code period starts and its bits 10 ps apart: edges of different
* sources meant for the same instant can land one rounding step apart, and the time step that the simulator then took
* between them, 1.3e-24 s, ended a run with "timestep too small" at the end of code 6.
.param skew=10p
Vcode0 code0 0 pulse(0 {vdd} {first+period+0.5n} {edge} {edge} {period-edge} {2*period})
Vcode1 code1 0 pulse(0 {vdd} {first+2*period+0.5n+skew} {edge} {edge} {2*period-edge} {4*period})
Vcode2 code2 0 pulse(0 {vdd} {first+4*period+0.5n+2*skew} {edge} {edge} {4*period-edge} {8*period})

* VT 0.2, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 1.0 V up at even codes and down at odd codes, one source
* repeating every two code periods from the end of its first edge time
Vvt vt 0 pwl(0 0.2 {edge} 0.2
+ {settle+1*point} 0.2 {settle+1*point+edge} 0.35
+ {settle+2*point} 0.35 {settle+2*point+edge} 0.45
+ {settle+3*point} 0.45 {settle+3*point+edge} 0.55
+ {settle+4*point} 0.55 {settle+4*point+edge} 0.65
+ {settle+5*point} 0.65 {settle+5*point+edge} 0.75
+ {settle+6*point} 0.75 {settle+6*point+edge} 0.85
+ {settle+7*point} 0.85 {settle+7*point+edge} 1.0
+ {period+settle+1*point} 1.0 {period+settle+1*point+edge} 0.85
+ {period+settle+2*point} 0.85 {period+settle+2*point+edge} 0.75
+ {period+settle+3*point} 0.75 {period+settle+3*point+edge} 0.65
+ {period+settle+4*point} 0.65 {period+settle+4*point+edge} 0.55
+ {period+settle+5*point} 0.55 {period+settle+5*point+edge} 0.45
+ {period+settle+6*point} 0.45 {period+settle+6*point+edge} 0.35
+ {period+settle+7*point} 0.35 {period+settle+7*point+edge} 0.2
+ {2*period+edge} 0.2) r={edge} td={first}

* VT steps every few nanoseconds, so the loop filter's 10 pF would leave each point unsettled. The pin keeps
* 1 kohm with 0.5 pF, and the post script fails any point whose pin voltage is off by more than 1 mV.
Xmacro outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd vdd_load 0 macro_pins cvt=0.5p
.ic v(tankp)=0.65 v(tankn)=0.55

.options reltol=1e-4
.save v(tankp) v(tankn) v(xmacro.vt)
* The trapezoidal rule at a 4 ps step reads the frequency about 0.5% low, which the post takes out at the
* run's own steps.
.tran 4p {first+8*period} {first+settle} 4p

.control
set wr_vecnames
set wr_singlescale
run
let tank = v(tankp) - v(tankn)
let vt_pin = v(xmacro.vt)
wrdata tune.txt tank vt_pin
.endc
.end
