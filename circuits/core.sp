.subckt core c_p c_n e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0] shunt vdd vss

* Every mirror current below, the driver reference included, scales with 1/master_units. The master
* takes ten times the pin's 50 uA, and 130 units set the nominal 2.96 mA a side.
.param master_units=130

* OUTPUT PAIR
xqp0 c_p b_p e_p vss npn13G2 Nx=1 ; 296 uA each, same density as the replica
xqp1 c_p b_p e_p vss npn13G2 Nx=1
xqp2 c_p b_p e_p vss npn13G2 Nx=1
xqp3 c_p b_p e_p vss npn13G2 Nx=1
xqp4 c_p b_p e_p vss npn13G2 Nx=1
xqp5 c_p b_p e_p vss npn13G2 Nx=1
xqp6 c_p b_p e_p vss npn13G2 Nx=1
xqp7 c_p b_p e_p vss npn13G2 Nx=1
xqp8 c_p b_p e_p vss npn13G2 Nx=1
xqp9 c_p b_p e_p vss npn13G2 Nx=1
xqn0 c_n b_n e_n vss npn13G2 Nx=1
xqn1 c_n b_n e_n vss npn13G2 Nx=1
xqn2 c_n b_n e_n vss npn13G2 Nx=1
xqn3 c_n b_n e_n vss npn13G2 Nx=1
xqn4 c_n b_n e_n vss npn13G2 Nx=1
xqn5 c_n b_n e_n vss npn13G2 Nx=1
xqn6 c_n b_n e_n vss npn13G2 Nx=1
xqn7 c_n b_n e_n vss npn13G2 Nx=1
xqn8 c_n b_n e_n vss npn13G2 Nx=1
xqn9 c_n b_n e_n vss npn13G2 Nx=1

* BASE LINES
xrfp rep b_p vss rppd w=4u l=0.5u ; 50 ohm, RC with the bypass 0.1 ns
xrfn rep b_n vss rppd w=4u l=0.5u
* The 8 ohm in series with each half's bypass damps the base loop. Without it the base-loop
* inductance and the emitter tap capacitance make the pair a Colpitts oscillator near 100 GHz in
* common mode, which no 1 to 60 GHz stability factor sees.
xrdp b_p bb_p vss rsil w=1.5u l=0.5u ; 8 ohm, the mode stays quiet at ff_cold under full drive
xrdn b_n bb_n vss rsil w=1.5u l=0.5u
xcbp0 bb_p bret_p cap_cmim w=18.2u l=18.2u ; 0.5 pF, four a half
xcbp1 bb_p bret_p cap_cmim w=18.2u l=18.2u
xcbp2 bb_p bret_p cap_cmim w=18.2u l=18.2u
xcbp3 bb_p bret_p cap_cmim w=18.2u l=18.2u
xcbn0 bb_n bret_n cap_cmim w=18.2u l=18.2u
xcbn1 bb_n bret_n cap_cmim w=18.2u l=18.2u
xcbn2 bb_n bret_n cap_cmim w=18.2u l=18.2u
xcbn3 bb_n bret_n cap_cmim w=18.2u l=18.2u

* REPLICA
* Each base resistor is ten times the feed because one replica device copies one tenth of a half's base current.
xqr0 rep rb0 re0 vss npn13G2 Nx=1 ; 296 uA at nominal code
xqr1 rep rb1 re1 vss npn13G2 Nx=1
xqr2 rep rb2 re2 vss npn13G2 Nx=1
xqr3 rep rb3 re3 vss npn13G2 Nx=1
xrb0 rep rb0 vss rppd w=1u l=1.67u ; 500 ohm, ten times the feed
xrb1 rep rb1 vss rppd w=1u l=1.67u
xrb2 rep rb2 vss rppd w=1u l=1.67u
xrb3 rep rb3 vss rppd w=1u l=1.67u
xre0 re0 vss vss rsil w=2u l=1.59u ; 10 ohm with contacts, ten times the 1 nH coil
xre1 re1 vss vss rsil w=2u l=1.59u
xre2 re2 vss vss rsil w=2u l=1.59u
xre3 re3 vss vss rsil w=2u l=1.59u

* DISABLE SHUNT
* The diode holds the replica node at 0.4 to 0.6 V while disabled. That is well below the pair's VBE, and it cuts the
* drain step that kicks the DAC gate line at enable to about 0.3 V.
xmcl rep rep clamp vss sg13_lv_nmos w=200u l=0.13u ng=40 as=38.75p ad=38.75p ps=220.5u pd=220.5u ; 1.4 mA in weak inversion
xmsh clamp shunt vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=7.7p ad=7.7p ps=49.5u pd=49.5u ; 26 mV at 1.43 mA, ss_cold

* REFERENCE INPUT
* The bench current flows through a resistor into an NMOS diode, so the pin sits about 0.2 V above one
* VGS whatever vdd does, and the capacitance of a tester or a route on it never moves with a supply
* step or a power-up. The resistor keeps that capacitance off nref, so the diode alone sets the
* sink's gates. The diode and the x10 sink are self-cascodes, a lower half in series with an upper
* half at 16 times its W/L on one gate.
xri iref nref vss rppd w=1u l=15u ; 4 kohm
xmn0a nref_s nref vss vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 50 uA from the pin
xmn0b nref nref nref_s vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* MASTER SINK
* The common-gate device on top holds the self-cascode's drain still when the gate line moves, so the
* master current moves 0.1 to 0.4% from vdd = 1.08 to 1.32 V. Without it the line's swing at power-up
* reached the pin through the upper half's gate, and with 100 pF on the pin Iq was still 2% high
* 500 ns after a power-up.
xmn1a sink_l nref vss vss sg13_lv_nmos w=25u l=1u ng=10 as=5.13p ad=5.13p ps=31.6u pd=31.6u ; 500 uA into the master
xmn1b sink_u nref sink_l vss sg13_lv_nmos w=200u l=0.5u ng=10 as=41p ad=41p ps=224.1u pd=224.1u
xmn1c pbias vcas sink_u vss sg13_lv_nmos w=200u l=1u ng=10 as=41p ad=41p ps=224.1u pd=224.1u

* CASCODE BIAS
* A copy of the pin current sets vcas about 0.25 V above the common-gate device's VGS.
xmc0 cb_p nref vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 20 uA
xmc1 cb_p cb_p vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=7.7p ad=7.7p ps=45.3u pd=45.3u
xmc2 vcas cb_p vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=7.7p ad=7.7p ps=45.3u pd=45.3u
xmc3 vcas vcas vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* POWER-UP PULL-DOWN
* The gate line follows vdd up at power-up, and the 500 uA sink alone takes some 40 ns to bring it
* down. While a sense of four master units carries less than about a third of its share, sz stays
* low and a PMOS from the line to vss pulls it down. Its drive fades as the line falls.
xms sz pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=7.7p ad=7.7p ps=45.3u pd=45.3u ; 15 uA at the share
xmz sz nref vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 5 uA
xmpd vss sz pbias vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=11.9p ad=11.4p ps=70.2u pd=66u

* MASTER DIODE
* Ten times the pin current at the unit's own density, so every mirror ratio stays, and the gate
* line of about 95 pF recovers some ten times faster than from the pin's 50 uA alone.
xmm pbias pbias vdd vdd sg13_lv_pmos w={master_units*10u} l=2u ng={master_units} ; 500 uA
+ as={10u*(0.34u+(master_units-1)/2*0.38u)} ad={10u*(0.34u+(master_units-1)/2*0.38u)}
+ ps={2*(10u*((master_units-1)/2+1)+0.34u+(master_units-1)/2*0.38u)} pd={2*(10u*((master_units-1)/2+1)+0.34u+(master_units-1)/2*0.38u)}

* TRIM DAC
* Unit finger 10u/2u at about 3.6 uA and 0.11 V overdrive. Every gate stays on the gate line and each
* bit's current is steered at the drain, to the replica or to a parked diode at the replica's
* voltage. A trim edge, glitch or mid-level then moves no gate charge and no drain, and a half-on pair
* only splits the bit. The 2 um length holds the output conductance down at ss_cold, where about
* 0.19 V is left across the DAC.
xmf rep pbias vdd vdd sg13_lv_pmos w=2600u l=2u ng=260 as=495.5p ad=495.5p ps=2709.1u pd=2709.1u ; 260 fingers, 86% of nominal
xmb0 d0 pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u ; 8 fingers, LSB 2.7% of nominal
xmb1 d1 pbias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=31.9p ad=31.9p ps=176.38u pd=176.38u
xmb2 d2 pbias vdd vdd sg13_lv_pmos w=320u l=2u ng=32 as=62.3p ad=62.3p ps=342.46u pd=342.46u
xmb3 d3 pbias vdd vdd sg13_lv_pmos w=640u l=2u ng=64 as=123.1p ad=123.1p ps=674.62u pd=674.62u

* BIT SWITCHES
* Each pair is sized for about 8 mV at ss_cold, in proportion to its bit's current. The gate
* resistors spread a switch-over across some 15 ns for the MSB: a step in the replica's current lifts
* its VBE before its self-heating pulls it back down, and over 2 ns that lifted Iq 1.1% above the
* higher code's value. They also keep a 2 ns glitch from moving a switch. While both switches of a
* pair conduct, the replica would feed the parked devices, which sit up to 60 mV lower, so each
* parked path drops about 0.1 V at its bit's current in a resistor and stays above the replica.
xms0 rep gs0 d0 vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
xmk0 pk0 gk0 d0 vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
xrgs0 selb[0] gs0 vss rppd w=0.5u l=96u ; 50 kohm
xrgk0 sel[0] gk0 vss rppd w=0.5u l=96u
xrpk0 pk0 park vss rppd w=0.5u l=6u
xms1 rep gs1 d1 vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.7p ad=7.7p ps=45.3u pd=45.3u
xmk1 pk1 gk1 d1 vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.7p ad=7.7p ps=45.3u pd=45.3u
xrgs1 selb[1] gs1 vss rppd w=0.5u l=96u
xrgk1 sel[1] gk1 vss rppd w=0.5u l=96u
xrpk1 pk1 park vss rppd w=0.5u l=2.9u
xms2 rep gs2 d2 vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=15.3p ad=15.3p ps=88.7u pd=88.7u
xmk2 pk2 gk2 d2 vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=15.3p ad=15.3p ps=88.7u pd=88.7u
xrgs2 selb[2] gs2 vss rppd w=0.5u l=96u
xrgk2 sel[2] gk2 vss rppd w=0.5u l=96u
xrpk2 pk2 park vss rppd w=1u l=2.75u
xms3 rep gs3 d3 vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=30.7p ad=30.7p ps=176u pd=176u ; 246 uA
xmk3 pk3 gk3 d3 vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=30.7p ad=30.7p ps=176u pd=176u
xrgs3 selb[3] gs3 vss rppd w=0.5u l=96u
xrgk3 sel[3] gk3 vss rppd w=0.5u l=96u
xrpk3 pk3 park vss rppd w=2u l=2.6u ; 371 ohm typical, 91 mV at 246 uA

* PARKED CURRENT
* Two replica devices take what the bits steer away, at the replica's own voltage.
xqk0 park rk0 rek0 vss npn13G2 Nx=1
xqk1 park rk1 rek1 vss npn13G2 Nx=1
xrk0 park rk0 vss rppd w=1u l=1.67u ; 500 ohm, as the replica
xrk1 park rk1 vss rppd w=1u l=1.67u
xrek0 rek0 vss vss rsil w=2u l=1.59u ; 10 ohm, as the replica
xrek1 rek1 vss vss rsil w=2u l=1.59u

* DRIVER REFERENCE
xmd idrv pbias vdd vdd sg13_lv_pmos w=1640u l=2u ng=164 as=312.9p ad=312.9p ps=1711.5u pd=1711.5u ; 0.65 mA, 164 unit fingers, about 7.3 mA a side at tt

.ends core
