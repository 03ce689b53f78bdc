* Amplitude loop: tank peak detector against a replica, steering the tail reference current
.subckt amplitude_loop tankp tankn tailref nbias pbias pdb pd vdd vss

* target divider
* v1 - v0 = 0.123 V is the detected swing a side at regulation; with the coupling ratio of about 0.76 in
* the drawn core (5 um plates against the follower gate and its wiring) that holds the tank near 0.45 V.
* About 17 uA keeps v0 and v1 within a few nanoseconds of the tank's common-mode step at the end of
* precharge, which reaches v0 through the detector's coupling plates. At a quarter of that the reference
* crept back for some 60 ns and held the slow wake off its final amplitude.
XMHD dtop pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRD1 dtop v1 vss rppd w=0.5u l=30.75u b=0
XRD2 v1 v0 vss rppd w=0.5u l=12.25u b=0
XRD3 v0 vmid vss rppd w=0.5u l=47u b=0
XRD4 vmid vss vss rppd w=0.5u l=29.5u b=0
XCV1 v1 vss cap_cmim w=8u l=8u
XCV0 v0 vss cap_cmim w=8u l=8u

* peak detector
* The 5 um coupling plates (about 40 fF) keep the follower gate's own and wiring capacitance, some 12 fF,
* from dividing the swing much: at 2.6 um the drawn core read half of the schematic's swing.
XMHF fsup pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCD1 tankp dg1 cap_cmim w=5u l=5u
XCD2 tankn dg2 cap_cmim w=5u l=5u
XRB1 dg1 v0 vss rppd w=0.5u l=49u b=0
XRB2 dg2 v0 vss rppd w=0.5u l=49u b=0
XMD1 fsup dg1 peak vss sg13_lv_nmos w=2u l=0.13u ng=1
XMD2 fsup dg2 peak vss sg13_lv_nmos w=2u l=0.13u ng=1
XMSP peak nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XCPK peak vss cap_cmim w=8u l=8u

* replica detector
* One follower at the whole sink current matches the detector, where one side conducts at a time.
XMR1 fsup v1 ref vss sg13_lv_nmos w=2u l=0.13u ng=1
XMSR ref nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XCRF ref vss cap_cmim w=8u l=8u

* error amplifier
* A Miller integrator, so that the first stage's output stays put while the level swings and its
* systematic offset does not move the amplitude. The inputs are degenerated for the slew rate.
XMHA asup pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMOT1 otail1 pbias asup vdd sg13_lv_pmos w=3u l=0.3u ng=1
XMOT2 otail2 pbias asup vdd sg13_lv_pmos w=3u l=0.3u ng=1
XRDO otail1 otail2 vss rppd w=0.5u l=29u b=0
XMO1 om ref otail1 vdd sg13_lv_pmos w=4u l=1u ng=1
XMO2 ox peak otail2 vdd sg13_lv_pmos w=4u l=1u ng=1
XMOM1 om om vss vss sg13_lv_nmos w=4u l=1u ng=1
XMOM2 ox om vss vss sg13_lv_nmos w=4u l=1u ng=1
XMOS level ox vss vss sg13_lv_nmos w=6u l=1u ng=1
XMOL level pbias asup vdd sg13_lv_pmos w=4u l=0.3u ng=1
XROZ level ozero vss rppd w=0.5u l=20u b=0
XCC ozero ox cap_cmim w=15u l=15u

* tail reference current, steered between its minimum and maximum
* MRA sets the maximum; MQ1 and MQ2 split it between the tail reference and ground by level against vmid,
* and MMIN keeps a minimum on the reference whatever the loop does.
XMRA st pbias asup vdd sg13_lv_pmos w=48u l=0.3u ng=8
XMQ1 tailref level st vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMQ2 vss vmid st vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMMIN tailref pbias asup vdd sg13_lv_pmos w=3u l=0.3u ng=1

* power-down levels
XMPL level pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPM om pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX ox pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPO1 otail1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPO2 otail2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPS st pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPP peak pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPR ref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPF fsup pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* asup is held at VDD, not ground, so that its wide header holds no voltage (110 nA less at fast).
XMPA asup pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends amplitude_loop
