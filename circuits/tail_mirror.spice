* Tail mirror with code-switched legs
.subckt tail_mirror tail tailref code0 code1 code2 pd vdd vss

* diode, one unit
* L = 0.5 um for the legs' output resistance and matching; every leg is a whole number of these units.
XMDIODE tailref tailref vss vss sg13_lv_nmos w=36u l=0.5u ng=6

* base leg, 10 units
* The base leg carries the tail at code 0; the amplitude loop moves the reference, not the leg count.
XMBASE tail tailref vss vss sg13_lv_nmos w=360u l=0.5u ng=60

* code legs, 1, 2 and 4 units
* Binary like the bank, so the tail grows with the capacitance that each code adds. Every leg's gate stays
* on tailref and a switch in its drain turns it on: switching the gates shared the charge of a leg's gate
* with tailref, and a code change that turned the 4-unit leg on dropped the tail current by half for a few
* nanoseconds, which stopped the oscillation.
XMBIT0 drain0 tailref vss vss sg13_lv_nmos w=36u l=0.5u ng=6
XMBIT1 drain1 tailref vss vss sg13_lv_nmos w=72u l=0.5u ng=12
XMBIT2 drain2 tailref vss vss sg13_lv_nmos w=144u l=0.5u ng=24

* leg switches
* About 40 ohm at the 4-unit leg's current, some 20 mV off the tail node's margin.
XMS0 tail enable0 drain0 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMS1 tail enable1 drain1 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMS2 tail enable2 drain2 vss sg13_lv_nmos w=16u l=0.13u ng=4

* switch drivers
XMI0N code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI0P code0b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XME0N enable0 code0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XME0P enable0 code0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XMI1N code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P code1b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XME1N enable1 code1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XME1P enable1 code1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XMI2N code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P code2b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XME2N enable2 code2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XME2P enable2 code2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* tail capacitor
* About 0.6 pF holds the tail node at twice the carrier, where the pairs' common source swings.
XCT tail vss cap_cmim w=20u l=20u

* power-down levels
XMOFFR tailref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFFT tail pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMOFF0 drain0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOFF1 drain1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOFF2 drain2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tail_mirror
