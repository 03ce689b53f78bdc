* Three-bit switched-capacitor bank
.subckt cap_bank tankp tankn code0 code1 code2 pd vdd vss

* power-down gating
* Each enable is NOR(not code, pd), so a unit switches on only with its bit high and pd low. The pd
* PMOS sits at the top of the stack so that the middle node can be pulled down in power-down.
XI0N code_b0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P code_b0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XG0NA en0 code_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0NB en0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0PB stack0 pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG0PA en0 code_b0 stack0 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG0NS stack0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XI1N code_b1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P code_b1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XG1NA en1 code_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG1NB en1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG1PB stack1 pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG1PA en1 code_b1 stack1 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG1NS stack1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XI2N code_b2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P code_b2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XG2NA en2 code_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG2NB en2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XG2PB stack2 pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG2PA en2 code_b2 stack2 vdd sg13_lv_pmos w=1u l=0.5u ng=1
XG2NS stack2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* band placement
* None: the drawn core's wiring puts about 36 fF across the tank, as much as the band placement capacitors
* that centred code 3 at VT 0.6 V on 10.0 GHz in the schematic, so the schematic alone runs about 7% high.

* units
XU0 tankp tankn en0 vdd vss bank_unit
XU1 tankp tankn en1 vdd vss bank_unit
XU2 tankp tankn en1 vdd vss bank_unit
XU3 tankp tankn en2 vdd vss bank_unit
XU4 tankp tankn en2 vdd vss bank_unit
XU5 tankp tankn en2 vdd vss bank_unit
XU6 tankp tankn en2 vdd vss bank_unit
.ends cap_bank
