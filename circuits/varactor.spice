* PMOS inversion-mode varactor pair
.subckt varactor tankp tankn vt pd vdd vss

* tank coupling
XCP tankp gate_p cap_cmim w=13u l=13u
XCN tankn gate_n cap_cmim w=13u l=13u

* gate bias at ground
* About 5 kohm settles the gates in 2 ns after a VT step, which couples into them through the
* channel, and costs the tank about 6% more loss than 21 kohm did.
XRP gate_p vss vss rppd w=0.5u l=9.5u b=0
XRN gate_n vss vss rppd w=0.5u l=9.5u b=0

* varactor devices, channel and well on vt
XMP vt gate_p vt vt sg13_lv_pmos w=30u l=0.5u ng=30
XMN vt gate_n vt vt sg13_lv_pmos w=30u l=0.5u ng=30
.ends varactor
