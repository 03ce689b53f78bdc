* PMOS inversion-mode varactor pair
.subckt varactor tankp tankn vt vss

* tank coupling
XCP tankp gate_p cap_cmim w=13u l=13u
XCN tankn gate_n cap_cmim w=13u l=13u

* gate bias at ground
* About 21 kOhm keeps the bias loss small at 10 GHz and settles the gates in under 10 ns.
XRP gate_p vss vss rppd w=0.5u l=40u b=0
XRN gate_n vss vss rppd w=0.5u l=40u b=0

* varactor devices, channel and well on vt
XMP vt gate_p vt vt sg13_lv_pmos w=30u l=0.5u ng=30
XMN vt gate_n vt vt sg13_lv_pmos w=30u l=0.5u ng=30
.ends varactor
