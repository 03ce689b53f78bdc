* Differential tank coil, lumped model
.subckt coil tankp tankn
* 1.0 nH differential with Q = 12 at 10 GHz: R = 2*pi*10G*1n/12 = 5.24 ohm in all,
* split so the coil stays symmetric about its virtual centre
L1 tankp centre_p 0.5n
R1 centre_p centre 2.618
R2 centre centre_n 2.618
L2 centre_n tankn 0.5n
.ends coil
