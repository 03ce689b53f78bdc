* Tail mirror with code-switched legs
.subckt tail_mirror tail code0 code1 code2 pd vdd vss

* Reference, cut in power-down
XMR vdd pd refsupply vdd sg13_lv_pmos w=4u l=0.13u ng=2
XRREF refsupply mirror vss rppd w=1u l=51u b=0
XMDIODE mirror mirror vss vss sg13_lv_nmos w=36u l=1u ng=6
XMOFF mirror pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Base leg, 10 units
* The tail is kept this small so the tank settles near 0.55 V peak at typical, where no core device
* enters triode. More current raises the amplitude and drives the core into triode at its peaks.
XMBASE tail mirror vss vss sg13_lv_nmos w=360u l=1u ng=60

* Code legs, 1, 2 and 4 units
XMBIT0 tail gate0 vss vss sg13_lv_nmos w=36u l=1u ng=6
XMBIT1 tail gate1 vss vss sg13_lv_nmos w=72u l=1u ng=12
XMBIT2 tail gate2 vss vss sg13_lv_nmos w=144u l=1u ng=24

* Leg gate switches
XMI0N code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI0P code0b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT0N mirror code0 gate0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT0P mirror code0b gate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG0 gate0 code0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMI1N code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P code1b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT1N mirror code1 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT1P mirror code1b gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG1 gate1 code1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMI2N code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P code2b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT2N mirror code2 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT2P mirror code2b gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2 gate2 code2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Tail capacitor
XCT tail vss cap_cmim w=20u l=20u
.ends tail_mirror
