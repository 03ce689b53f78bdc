* Two-stage output buffer, CML pair into split-bias CMOS drivers
.subckt output_buffer tankp tankn outp outn pd ready vdd vss

* controls
* The buffer runs with READY high and PD low. Before READY the reference and stage 1 already run,
* so that the drivers start on their operating point, while the outputs stay parked.
XMpdbp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMpdbn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrdbp readyb ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrdbn readyb ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMawake awake pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMawakepd awake pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds the shared stack node in power-down
XMrunp run readyb awake vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrunn1 run readyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrunn2 run pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMparkinvp park run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMparkinvn park run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* driver source switches, closed only while running
* They open as soon as READY falls or PD rises, so the outputs park without waiting for the PMOS
* bias to return to the supply. In power-down the switches see no voltage, because long pull-ups
* hold the driver sources at the supply. The pull-ups are weak so that they cannot feed the outputs
* through drivers that are still on while PD rises.
XMswgp swgate run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMswgn swgate run vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* reference, about 42 uA at typical
XMrefsw refp pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; long because a short PMOS leaks ten times more at 85 C
XRreftop refp vcm vss rppd w=0.5u l=0.5u
XRrefbot vcm nref vss rppd w=0.5u l=33.5u
XMref nref nref vss vss sg13_lv_nmos w=12u l=0.75u ng=8
XMrefpd nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCref nref vss cap_cmim w=5u l=5u

* stage 1 input coupling and bias
* At 10 GHz the pair passes a current set by its fT times the capacitance that it puts on the tank,
* so a small pair behind large coupling capacitors gives more than the reverse for the same load.
* The pair gates sit at vcm, about 30 mV below the supply at slow, because only that keeps the
* tail in saturation there. The reference switch is wide and the top resistor short for the same
* reason.
XCinp tankp ginp cap_cmim w=8u l=8u
XCinn tankn ginn cap_cmim w=8u l=8u
XRbiasp ginp vcm vss rppd w=0.5u l=19u ; 10k, corner near 150 MHz
XRbiasn ginn vcm vss rppd w=0.5u l=19u

* stage 1 CML pair
* L = 0.75 um keeps the 30:1 tail mirror close to its ratio at the low drain voltage of slow,
* and the width keeps its saturation voltage near 0.14 V there.
XMtail tail nref vss vss sg13_lv_nmos w=360u l=0.75u ng=240
XMtailpd tail pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpairp cmln ginp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XMpairn cmlp ginn tail vss sg13_lv_nmos w=6u l=0.13u ng=4

* stage 1 loads
* The PMOS bleeds carry about two thirds of the pair current, so the loads can be about 2.5k
* without pulling the CML level down. At 10 GHz the lower load conductance gives more swing than
* the bleeds' drain capacitance costs. The bleeds follow the tail through the same reference, so
* the level stays between 0.68 and 0.71 V at slow, typical and fast.
XRloadp vdd cmlp vss rppd w=0.5u l=4.5u
XRloadn vdd cmln vss rppd w=0.5u l=4.5u
XMbleedp cmlp vbp2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
XMbleedn cmln vbp2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4

* PMOS bias, mirrored from the reference
XMpdiode vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMpup vbp2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsinksw vbp2 pdb sinkd vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a long sink alone leaked about 40 nA at fast
XMsink sinkd nref vss vss sg13_lv_nmos w=12u l=0.75u ng=8
XMsinkpd sinkd pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCpref vbp2 vdd cap_cmim w=5u l=5u

* driver replica, holds the NMOS driver gates near their running level before READY
* A gate that starts below its running level lets both outputs rise together after READY, so the
* replica runs at a higher density than the drivers.
XMrepsw reptop run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; the replica is needed only before READY
XMrepp vrep vbp2 reptop vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrepn vrep vrep vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMreppd vrep pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* stage 2 drivers, cmlp drives outn and cmln drives outp
* The NMOS gate is biased from its own output through 10k while running, so the output sits at the
* NMOS gate-source voltage for the mirrored PMOS current and the two thresholds never stack. Before
* READY the same resistor is switched to the replica and the PMOS source is opened, so the output
* is held low with every bias node at its running level.
XCgnp cmlp gnp cap_cmim w=12u l=12u
XCgpp cmlp gpp cap_cmim w=12u l=12u
XRfbp feedp gnp vss rppd w=0.5u l=19u
XMfbrunnp feedp run outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMfbrunpp feedp park outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfbrepnp feedp park vrep vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMfbreppp feedp run vrep vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XRbpp vbp2 gpp vss rppd w=0.5u l=19u
XMdnp outn gnp vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XMdpp outn gpp sourcep vdd sg13_lv_pmos w=5u l=0.13u ng=5
XMswp sourcep swgate vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
XMsrcupp sourcep pdb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMparkp outn park vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; holds the output against the driver gates' 10 GHz feedthrough

XCgnn cmln gnn cap_cmim w=12u l=12u
XCgpn cmln gpn cap_cmim w=12u l=12u
XRfbn feedn gnn vss rppd w=0.5u l=19u
XMfbrunnn feedn run outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMfbrunpn feedn park outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfbrepnn feedn park vrep vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMfbreppn feedn run vrep vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XRbpn vbp2 gpn vss rppd w=0.5u l=19u
XMdnn outp gnn vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XMdpn outp gpn sourcen vdd sg13_lv_pmos w=5u l=0.13u ng=5
XMswn sourcen swgate vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
XMsrcupn sourcen pdb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMparkn outp park vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
.ends output_buffer
