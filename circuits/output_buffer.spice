* Two-stage output buffer, CML pair into split-bias CMOS drivers
.subckt output_buffer tankp tankn outp outn pd ready vdd vss

* pd complement
XMinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum, static
XMinvn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, static

* reference, about 90 uA at typical, tapped for the stage 1 gate bias
XMrefsw refp pd vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ; L doubled to cut its power-down leakage, about 90 mV drop when on
XRreftop refp vcm vss rppd w=0.5u l=5.4u ; sets the reference current
XRrefbot vcm nref vss rppd w=0.5u l=4.6u ; lifts vcm about 0.2 V above nref for tail headroom
XMref nref nref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long L so the mirrors track in saturation
XMrefpd nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; parks the mirror gates low
XCref nref vss cap_cmim w=5u l=5u ; holds nref against tail kickback

* stage 1 input coupling and bias
XCinp tankp ginp cap_cmim w=5u l=5u ; 38 fF, passes about 75% of the tank swing
XCinn tankn ginn cap_cmim w=5u l=5u ; 38 fF, passes about 75% of the tank swing
XRbiasp ginp vcm vss rppd w=0.5u l=19u ; 10k, corner near 400 MHz
XRbiasn ginn vcm vss rppd w=0.5u l=19u ; 10k, corner near 400 MHz

* stage 1 CML pair
XMtail tail nref vss vss sg13_lv_nmos w=36u l=0.5u ng=18 ; 18 times the reference, about 0.95 mA
XMpairp cmln ginp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switches fully on 0.45 V peak differential
XMpairn cmlp ginn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switches fully on 0.45 V peak differential
XRloadp vdd cmlp vss rppd w=0.5u l=2u ; about 1.15k, the gain is worth more than the lower pole
XRloadn vdd cmln vss rppd w=0.5u l=2u ; about 1.15k, the gain is worth more than the lower pole

* stage 2 PMOS bias
XMpsink vbp2 nref sinks vss sg13_lv_nmos w=3u l=0.5u ng=2 ; 1.5 times the reference
XMpsinksw sinks pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacks the sink off in power-down, where it leaked 40 nA at fast
XMpdiode vbp2 vbp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drivers carry five times its current
XMpup vbp2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parks vbp2 at vdd

* stage 2 drivers, cmlp drives outn and cmln drives outp
* The NMOS gate is biased from its own output through 20k, so the output sits at the NMOS
* gate-source voltage for the mirrored PMOS current and the two thresholds never stack.
XCgnp cmlp gnp cap_cmim w=6u l=6u ; 55 fF against about 12 fF of gate
XCgpp cmlp gpp cap_cmim w=6u l=6u ; 55 fF against about 12 fF of gate
XRfbp outn gnp vss rppd w=0.5u l=38u ; 20k, negligible load at 10 GHz
XRbpp vbp2 gpp vss rppd w=0.5u l=38u ; 20k, negligible load at 10 GHz
XMdnp outn gnp vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ; drives the divider gate and 10 fF of wire
XMdpp outn gpp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5 ; kept under the NMOS width because it sets the power-down leakage
XMparkp outn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds outn low in power-down

XCgnn cmln gnn cap_cmim w=6u l=6u ; 55 fF against about 12 fF of gate
XCgpn cmln gpn cap_cmim w=6u l=6u ; 55 fF against about 12 fF of gate
XRfbn outp gnn vss rppd w=0.5u l=38u ; 20k, negligible load at 10 GHz
XRbpn vbp2 gpn vss rppd w=0.5u l=38u ; 20k, negligible load at 10 GHz
XMdnn outp gnn vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ; drives the divider gate and 10 fF of wire
XMdpn outp gpn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5 ; kept under the NMOS width because it sets the power-down leakage
XMparkn outp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds outp low in power-down
.ends output_buffer
