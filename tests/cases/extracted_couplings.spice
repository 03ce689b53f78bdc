* extracted nets with couplings on either side of the threshold, written here to test the coupling lump
.subckt couplings tankp tankn gate vss
X1 tankp gate vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.6u w=1u l=0.13u ng=1
C0 tankp vss 3f
C1 tankp tankn 0.8f
C2 tankp gate 0.2f
C3 gate tankn 0.05f
.ends couplings
