* PMOS inversion-mode varactor pair
.subckt varactor tankp tankn vt pd vdd vss

* tank coupling
XCP tankp gate_p cap_cmim w=13u l=13u
XCN tankn gate_n cap_cmim w=13u l=13u

* gate bias, VDD/8 from one divider a gate
* The C-V step sits near VT = VG + |Vthp|, so the 0.15 V of gate bias keeps the midpoint clear of
* 0.3 V at the fast corner. Each divider is about 5 kohm seen from its gate, which settles the gate
* in about 2 ns after a VT step couples into it through the channel. A shared divider behind series
* resistors would need several times the current for the same settling.
XMSW divtop pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; long because a short PMOS leaks ten times more at 85 C
XRTP divtop gate_p vss rppd w=0.5u l=76u b=0
XRBP gate_p vss vss rppd w=0.5u l=11.2u b=0
XRTN divtop gate_n vss rppd w=0.5u l=76u b=0
XRBN gate_n vss vss rppd w=0.5u l=11.2u b=0

* power-down park
XMPKP gate_p pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPKN gate_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* varactor devices, channel and well on vt
XMP vt gate_p vt vt sg13_lv_pmos w=30u l=0.5u ng=30
XMN vt gate_n vt vt sg13_lv_pmos w=30u l=0.5u ng=30
.ends varactor
