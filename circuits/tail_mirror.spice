* Tail mirror with code-switched legs
.subckt tail_mirror tail tailref code0 code1 code2 pd vdd vss

* diode, one unit
* L = 0.5 um for the legs' output resistance and matching; every leg is a whole number of these units.
XMDIODE tailref tailref vss vss sg13_lv_nmos w=36u l=0.5u ng=6

* base leg, 10 units
* The base leg carries the tail at code 0; the amplitude loop moves the reference, not the leg count.
XMBASE tail tailref vss vss sg13_lv_nmos w=360u l=0.5u ng=60

* code legs, 1, 2 and 4 units
* Binary like the bank, so the tail grows with the capacitance that each code adds.
XMBIT0 tail gate0 vss vss sg13_lv_nmos w=36u l=0.5u ng=6
XMBIT1 tail gate1 vss vss sg13_lv_nmos w=72u l=0.5u ng=12
XMBIT2 tail gate2 vss vss sg13_lv_nmos w=144u l=0.5u ng=24

* leg gate switches
XMI0N code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI0P code0b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT0N tailref code0 gate0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT0P tailref code0b gate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG0 gate0 code0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMI1N code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P code1b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT1N tailref code1 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT1P tailref code1b gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG1 gate1 code1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMI2N code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P code2b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT2N tailref code2 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT2P tailref code2b gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2 gate2 code2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail capacitor
* About 0.6 pF holds the tail node at twice the carrier, where the pairs' common source swings.
XCT tail vss cap_cmim w=20u l=20u

* power-down levels
XMOFFR tailref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFFT tail pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends tail_mirror
