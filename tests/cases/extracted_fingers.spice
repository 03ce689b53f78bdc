* extracted pair, one finger a device, written here to test the finger merge
.subckt pair outp outn in vss
X1 outp in tail vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.6u w=1u l=0.13u ng=1
X2 tail in outp vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.2p ps=1.2u w=1u l=0.13u ng=1
X3 outp in tail vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.6u
+ w=1u l=0.13u ng=1
X4 outn in tail vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.6u w=1u l=0.5u ng=1
X5 tail vss vss rppd l=7u w=0.5u b=1 ps=0.18u
C0 outp vss 1.5f
C1 vss outp 2.5f
C2 outp outn 0.25f
.ends pair
