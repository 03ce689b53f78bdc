* Class-C gate bias: tail-voltage loop, common-mode loop, precharge and bias reference
.subckt gate_bias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd vss

* control
XMIPN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIPP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMIQN prechb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIQP prechb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMIRN prech prechb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIRP prech prechb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bias reference, 20 uA at typical
XMHR rtop pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRREF rtop nbias vss rppd w=0.5u l=88u b=0
XMRD nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XCNB nbias vss cap_cmim w=4u l=4u
XMPB pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4
XMPM pbias nbias pmir vss sg13_lv_nmos w=8u l=0.5u ng=2
XMPS pmir pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* tail replica
* A follower at a low current density from the tail mirror gate sits near the legs' saturation
* voltage, and the sense sink below adds the margin.
XMHT trsup pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMTR trsup tailref vtref vss sg13_lv_nmos w=16u l=2u ng=4
XMTS vtref tailref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XCTR vtref vss cap_cmim w=5u l=5u

* tail sense
XRTS tail tsense vss rppd w=0.5u l=39u b=0
XMTO tsense nbias vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1

* tail-voltage amplifier
XMHV vsup pd vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6
XMVT vcs pbias vsup vdd sg13_lv_pmos w=4u l=0.3u ng=1
XMVA va tsense vcs vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMVB vx vtref vcs vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMVMA va va vss vss sg13_lv_nmos w=2u l=1u ng=1
XMVMB vx va vss vss sg13_lv_nmos w=2u l=1u ng=1
XMVO vbn vx vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMVL vbn pbias vsup vdd sg13_lv_pmos w=30u l=0.3u ng=6
XRVZ vbn vzero vss rppd w=0.5u l=29u b=0
XCVM vzero vx cap_cmim w=13u l=13u

* common-mode reference, 0.564 of VDD
XMHC ctop pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRC1 ctop vcref vss rppd w=0.5u l=128u b=0
XRC2 vcref vss vss rppd w=0.5u l=166u b=0
XCCR vcref vss cap_cmim w=5u l=5u

* tank sense, 40 kohm each side
XRS1 tankp vsense vss rppd w=0.5u l=78u b=0
XRS2 tankn vsense vss rppd w=0.5u l=78u b=0

* common-mode amplifier
* Each input has its own tail and the sources are joined through rppd, which sets a low, linear
* transconductance. The drain switches are in series so that no long device holds VDD in power-down.
XMHP csup pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMA1 d1 vsense s1 vss sg13_lv_nmos w=16u l=0.5u ng=4
XMA2 d2 vcref s2 vss sg13_lv_nmos w=16u l=0.5u ng=4
XMT1 s1 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
XMT2 s2 nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3
XRDEG s1 s2 vss rppd w=0.5u l=29u b=0
XMW1 sensed pdb d1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMW2 vbp pdb d2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XML1 sensed sensed csup vdd sg13_lv_pmos w=16u l=1u ng=4
XML2 vbp sensed csup vdd sg13_lv_pmos w=16u l=1u ng=4
XRZ vbp zero vss rppd w=0.5u l=62u b=0
XCC zero vdd cap_cmim w=26u l=26u

* precharge switches
XMPN1 gn1 prech vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPP1 gn1 prechb vbn vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN2 gn2 prech vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPP2 gn2 prechb vbn vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN3 gp1 prech vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPP3 gp1 prechb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN4 gp2 prech vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPP4 gp2 prechb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* power-down levels
XMOR nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP pbias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOT vtref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMON vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOX vx pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOA va pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOS vcs pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOB vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOD sensed pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMO1 d1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2 d2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO3 s1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO4 s2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOH trsup pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* The amplifier supplies are held at VDD, not ground, so that their wide headers hold no voltage (a
* pull-down cost 90 nA on vsup and 140 nA on csup at fast). pmir is held at VDD so that the short
* switch XMPS holds the voltage and not XMPM, which leaked 130 nA at fast.
XMOV vsup pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOC csup pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOM pmir pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends gate_bias
