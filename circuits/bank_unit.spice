* Switched-capacitor bank unit
.subckt bank_unit tankp tankn en vdd vss

* tank capacitors
XCP tankp plate_p cap_cmim w=4.96u l=4.96u
XCN tankn plate_n cap_cmim w=4.96u l=4.96u

* differential switch
* W trades on-state Q against off capacitance. 20 um gives a Q near 27 at 10 GHz and 5 fF off per unit.
XMS plate_p gate plate_n vss sg13_lv_nmos w=20u l=0.13u ng=4

* plate pull-down
* A unit turning on is lossy until its plates have fallen from VDD, which through the bias resistors took
* some 2 ns: four units turning on at once stopped the oscillation. One plate is enough, because the
* switch then sees its full gate drive from that side and pulls the other plate down with it.
XMG plate_p gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bottom-plate bias
* Each plate sees about 31 kOhm so that an off unit keeps a Q near 25 at 10 GHz.
XRP plate_p bias vss rppd w=0.5u l=60u b=0
XRN plate_n bias vss rppd w=0.5u l=60u b=0

* gate driver
* The NMOS are minimum length because the kit's short devices leak less than long ones at 85 C. At
* 0.5/0.5 um, XM2 took some 10 ns to lift the plates of a unit turning off, with its switch half on all the
* while, and XM4 some 2 ns to raise the gate. XM2 is on in power-down, so its width costs no leakage, and
* XM4 is off there and stays long.
XM1 bias en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 bias en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM3 gate bias vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 gate bias vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
.ends bank_unit
