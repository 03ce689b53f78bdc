* Switched-capacitor bank unit
.subckt bank_unit tankp tankn en vdd vss

* tank capacitors
XCP tankp plate_p cap_cmim w=4.4u l=4.4u
XCN tankn plate_n cap_cmim w=4.4u l=4.4u

* differential switch
XMS plate_p gate plate_n vss sg13_lv_nmos w=16u l=0.13u ng=8

* bottom-plate bias
XRP plate_p bias vss rppd w=0.5u l=20u b=0
XRN plate_n bias vss rppd w=0.5u l=20u b=0

* gate driver
* The inverters use L = 0.5 um to keep their leakage at 85 C far below the macro's power-down budget.
XM1 bias en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM2 bias en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XM3 gate bias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4 gate bias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends bank_unit
