* Class-C complementary cross-coupled core
.subckt core tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pd vdd vss

* NMOS pair
XMN1 tankp gn1 tail vss sg13_lv_nmos w=30u l=0.13u ng=15
XMN2 tankn gn2 tail vss sg13_lv_nmos w=30u l=0.13u ng=15

* PMOS pair
XMP1 tankp gp1 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22
XMP2 tankn gp2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22

* Gate coupling, about twice the gate capacitance
XCN1 gn1 tankn cap_cmim w=7.4u l=7.4u
XCN2 gn2 tankp cap_cmim w=7.4u l=7.4u
XCP1 gp1 tankn cap_cmim w=8.5u l=8.5u
XCP2 gp2 tankp cap_cmim w=8.5u l=8.5u

* Gate bias resistors
* The PMOS gates sit inside the common-mode loop, so their resistors are kept at 10 kohm to hold
* the gate pole well above the loop's crossover. The NMOS resistors are 40 kohm to spare the tank.
XRN1 gn1 vbn vss rppd w=0.5u l=76u b=0
XRN2 gn2 vbn vss rppd w=0.5u l=76u b=0
XRP1 gp1 vbp vss rppd w=0.5u l=19u b=0
XRP2 gp2 vbp vss rppd w=0.5u l=19u b=0

* Tank pull-downs
XMD1 tankp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD2 tankn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends core
