.subckt interstage d_p d_n ctd e_p e_n vdd vss

* COMMON-MODE DAMPING
* The load coils' centre tap feeds the driver through this resistor. The cross-coupled neutralization
* doubles the driver's common-mode feedback, and without a loss in the common-mode load the driver
* shows negative input resistance from 7 to 19 GHz.
* Four strings of four keep the 2 ohm at every corner and give each string a quarter of the
* 16 to 19 mA, inside the 0.3 mA a contact of its 18 contacts an end. One wide device has the same
* typical resistance but reads higher at ss_hot, which cost the driver its compression margin.
xrcma1 ctd rcm_a1 vss rsil w=6.2u l=0.5u ; 8 ohm a string, 2 ohm in all, 32 mV at 16 mA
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
xcsp d_p e_p cap_cmim w=14.1u l=14.1u ; 297 fF series arm
xcsn d_n e_n cap_cmim w=14.1u l=14.1u

* EMITTER TAP
* A shunt capacitor at each emitter turns the L-match into a tapped-capacitor match, so the emitters
* see a source of about 70 ohm, five to seven times the pair's emitter resistance, instead of a few ohms.
xcxp e_p vss cap_cmim w=15.3u l=15.3u ; 352 fF, less the 1 nH emitter coil's susceptance
xcxn e_n vss cap_cmim w=15.3u l=15.3u

* WIRE LOAD
xcwdp d_p vss cparasitic c=6f
xcwdn d_n vss cparasitic c=6f
xcwep e_p vss cparasitic c=6f
xcwen e_n vss cparasitic c=6f
.ends interstage
