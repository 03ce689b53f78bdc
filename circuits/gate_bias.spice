* Class-C gate bias, common-mode loop and precharge
.subckt gate_bias tankp tankn gn1 gn2 gp1 gp2 vbn vbp pre pd vdd vss

* Control
XMIPN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIPP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNA1 prechb pre nand vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNA2 nand pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNA3 prechb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNA4 prechb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMIQN prech prechb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIQP prech prechb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* VBN replica and NMOS start level
* The diode is a core-type NMOS on a resistor that stands in for the tail voltage, so VBN tracks
* the core threshold. The start level sits one resistor drop above it.
XMSW1 vdd pd biastop vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRTOP biastop vstart vss rppd w=0.5u l=37u b=0
XRMID vstart vbn vss rppd w=0.5u l=13.2u b=0
XMREP vbn vbn replica vss sg13_lv_nmos w=8u l=0.13u ng=4
XRLOW replica vss vss rppd w=0.5u l=19u b=0
XMOFFN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFFS vstart pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCBN vbn vss cap_cmim w=10u l=10u
XCST vstart vss cap_cmim w=10u l=10u

* Loop amplifier bias, 10 uA
XMSW2 vdd pd amptop vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRAMP amptop nbias vss rppd w=0.5u l=140u b=0
XMBD nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1
XMOFFB nbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Common-mode reference, 0.514 of VDD
* The amplifier's own offset holds the tank about 40 mV above this, which centres the swing between
* the NMOS and PMOS saturation limits.
XMSW3 vdd pd reftop vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRREF1 reftop vref vss rppd w=0.5u l=95.5u b=0
XRREF2 vref vss vss rppd w=0.5u l=101u b=0

* Tank sense, 100 kohm each side
XRS1 tankp vsense vss rppd w=0.5u l=192u b=0
XRS2 tankn vsense vss rppd w=0.5u l=192u b=0

* Loop amplifier
* Each input has its own 40 uA tail and the sources are joined by 100 kohm, which sets a low, linear
* transconductance (about 10 uS). At wake one input is cut off, and the whole other tail then
* slews VBP down from VDD.
XMA1 sensed vsense source1 vss sg13_lv_nmos w=16u l=0.5u ng=4
XMA2 vbp vref source2 vss sg13_lv_nmos w=16u l=0.5u ng=4
XMT1 source1 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
XMT2 source2 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
XRDEG source1 source2 vss rppd w=0.5u l=192u b=0
XML1 sensed sensed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XML2 vbp sensed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* The 32 kohm in series with the compensation capacitor places a zero near 5 MHz. Without it the
* loop's phase reaches -180 deg near its 10 to 30 MHz crossover in oscillation.
XRZ vbp zero vss rppd w=0.5u l=123u b=0
XCC zero vdd cap_cmim w=26u l=26u
XMOFFP vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Precharge switches
XMPN1 gn1 prech vstart vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPP1 gn1 prechb vstart vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN2 gn2 prech vstart vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPP2 gn2 prechb vstart vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN3 gp1 prech vbp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPP3 gp1 prechb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPN4 gp2 prech vbp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPP4 gp2 prechb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends gate_bias
