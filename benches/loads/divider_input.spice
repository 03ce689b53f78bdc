* Divider input stage, NMOS CML clock pair
.subckt divider_input inp inn vdd vss

* reference
XRref vdd nref vss rppd w=0.5u l=20u
XMref nref nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* clock pair
XMtail tail nref vss vss sg13_lv_nmos w=6u l=0.5u ng=3
XMclkp outn inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2
XMclkn outp inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2
XRloadp vdd outp vss rppd w=0.5u l=2.5u
XRloadn vdd outn vss rppd w=0.5u l=2.5u
.ends divider_input
