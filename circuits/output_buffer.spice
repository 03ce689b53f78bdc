* Two-stage output buffer, CML pair into split-bias CMOS drivers
.subckt output_buffer tankp tankn outp outn pd vdd vss

* pd complement
XMinvp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMinvn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* reference branch, tapped for the stage 1 gate bias
XMrefsw refp pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRreftop refp vcm vss rppd w=0.5u l=10u
XRrefbot vcm nref vss rppd w=0.5u l=3u
XMref nref nref vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMrefpd nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCref nref vss cap_cmim w=5u l=5u

* stage 1 input coupling and bias
XCinp tankp ginp cap_cmim w=3.6u l=3.6u
XCinn tankn ginn cap_cmim w=3.6u l=3.6u
XRbiasp ginp vcm vss rppd w=0.5u l=19u
XRbiasn ginn vcm vss rppd w=0.5u l=19u

* stage 1 CML pair
XMtail tail nref vss vss sg13_lv_nmos w=20u l=0.5u ng=10
XMpairp cmln ginp tail vss sg13_lv_nmos w=6u l=0.13u ng=3
XMpairn cmlp ginn tail vss sg13_lv_nmos w=6u l=0.13u ng=3
XRloadp vdd cmlp vss rppd w=0.5u l=1.3u
XRloadn vdd cmln vss rppd w=0.5u l=1.3u

* stage 2 PMOS bias from a mirror of the reference
XMpsink vbp2 nref vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMpdiode vbp2 vbp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMpup vbp2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* stage 2 drivers: cmlp drives outn, cmln drives outp
XCgnp cmlp gnp cap_cmim w=4u l=4u
XCgpp cmlp gpp cap_cmim w=4u l=4u
XRfbp outn gnp vss rppd w=0.5u l=38u
XRbpp vbp2 gpp vss rppd w=0.5u l=38u
XMdnp outn gnp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdpp outn gpp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMparkp outn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XCgnn cmln gnn cap_cmim w=4u l=4u
XCgpn cmln gpn cap_cmim w=4u l=4u
XRfbn outp gnn vss rppd w=0.5u l=38u
XRbpn vbp2 gpn vss rppd w=0.5u l=38u
XMdnn outp gnn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdpn outp gpn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMparkn outp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends output_buffer
