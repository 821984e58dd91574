.subckt interstage d_p d_n ctd e_p e_n vdd vss

* COMMON-MODE DAMPING
* The load coils' centre tap reaches vdd through this resistor for RF and through a 0.1 nH coil at
* the top level for DC. The cross-coupled neutralization doubles the driver's common-mode feedback,
* and without a loss in the common-mode load the driver shows negative input resistance from 7 to
* 19 GHz. The coil keeps the array's 42 mV drop at ss_hot off the driver's collectors, and above
* a few GHz it no longer shunts the array.
* Four strings of four keep the 2 ohm at every corner. One wide device has the same typical
* resistance but reads higher at ss_hot.
xrcma1 ctd rcm_a1 vss rsil w=6.2u l=0.5u ; 8 ohm a string, 2 ohm in all
xrcma2 rcm_a1 rcm_a2 vss rsil w=6.2u l=0.5u
xrcma3 rcm_a2 rcm_a3 vss rsil w=6.2u l=0.5u
xrcma4 rcm_a3 vdd vss rsil w=6.2u l=0.5u
xrcmb1 ctd rcm_b1 vss rsil w=6.2u l=0.5u
xrcmb2 rcm_b1 rcm_b2 vss rsil w=6.2u l=0.5u
xrcmb3 rcm_b2 rcm_b3 vss rsil w=6.2u l=0.5u
xrcmb4 rcm_b3 vdd vss rsil w=6.2u l=0.5u
xrcmc1 ctd rcm_c1 vss rsil w=6.2u l=0.5u
xrcmc2 rcm_c1 rcm_c2 vss rsil w=6.2u l=0.5u
xrcmc3 rcm_c2 rcm_c3 vss rsil w=6.2u l=0.5u
xrcmc4 rcm_c3 vdd vss rsil w=6.2u l=0.5u
xrcmd1 ctd rcm_d1 vss rsil w=6.2u l=0.5u
xrcmd2 rcm_d1 rcm_d2 vss rsil w=6.2u l=0.5u
xrcmd3 rcm_d2 rcm_d3 vss rsil w=6.2u l=0.5u
xrcmd4 rcm_d3 vdd vss rsil w=6.2u l=0.5u

* L-MATCH
xcsp d_p e_p cap_cmim w=16.91u l=16.91u ; 429 fF series arm
xcsn d_n e_n cap_cmim w=16.91u l=16.91u

* EMITTER TAP
* A shunt capacitor at each emitter turns the L-match into a tapped-capacitor match. The ratio of tap
* to series arm is low, so the driver sees 60 to 90 ohm differential over the corners instead of 105
* to 155 ohm, and its reactance varies by 24 ohm over the corners instead of 66. The emitters see a
* source of 3 to 9 times their own resistance, least at ff_hot.
xcxp e_p vss cap_cmim w=13.11u l=13.11u ; 258 fF
xcxn e_n vss cap_cmim w=13.11u l=13.11u

* WIRE LOAD
xcwdp d_p vss cparasitic c=6f
xcwdn d_n vss cparasitic c=6f
xcwep e_p vss cparasitic c=6f
xcwen e_n vss cparasitic c=6f
.ends interstage
