* Class-C complementary cross-coupled core
.subckt core tankp tankn gn1 gn2 gp1 gp2 tail vbn vbp pdb vdd vss

* NMOS pair
XMN1 tankp gn1 tail vss sg13_lv_nmos w=30u l=0.13u ng=15
XMN2 tankn gn2 tail vss sg13_lv_nmos w=30u l=0.13u ng=15

* PMOS pair
XMP1 tankp gp1 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22
XMP2 tankn gp2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22

* gate coupling
XCN1 gn1 tankn cap_cmim w=12u l=12u
XCN2 gn2 tankp cap_cmim w=12u l=12u
XCP1 gp1 tankn cap_cmim w=13u l=13u
XCP2 gp2 tankp cap_cmim w=13u l=13u

* gate bias resistors
* About 5 kohm (NMOS) and 10 kohm (PMOS) keep each gate pole well above the crossover of the loop that drives it.
XRN1 gn1 vbn vss rppd w=0.5u l=9.5u b=0
XRN2 gn2 vbn vss rppd w=0.5u l=9.5u b=0
XRP1 gp1 vbp vss rppd w=0.5u l=9.5u b=0
XRP2 gp2 vbp vss rppd w=0.5u l=9.5u b=0

* tank park at VDD
* With the tank at VDD only the NMOS pair holds voltage in power-down, which leaks less than the PMOS pair.
XMU1 tankp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMU2 tankn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends core
