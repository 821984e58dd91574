.subckt interstage d_p d_n ctd e_p e_n vdd vss

* COMMON-MODE DAMPING
* The load coils' centre tap feeds the driver through this resistor. The cross-coupled neutralization
* doubles the driver's common-mode feedback, and without a loss in the common-mode load the driver
* shows negative input resistance from 7 to 19 GHz.
xrcm ctd vdd vss rsil w=6.2u l=0.5u ; 2 ohm, 32 mV at 16 mA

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
