.subckt core c_p c_n e_p e_n bret_p bret_n idrv iref sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0] shunt vdd vss

* Every mirror current below, the driver reference included, scales with 1/master_fingers.
* 13 sets the nominal 2.96 mA a side, 14 would give 2.75 and 15 2.57.
.param master_fingers=13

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

* MASTER DIODE
xmm iref iref vdd vdd sg13_lv_pmos w={master_fingers*10u} l=2u ng={master_fingers} ; 50 uA
+ as={10u*(0.34u+(master_fingers-1)/2*0.38u)} ad={10u*(0.34u+(master_fingers-1)/2*0.38u)}
+ ps={2*(10u*((master_fingers-1)/2+1)+0.34u+(master_fingers-1)/2*0.38u)} pd={2*(10u*((master_fingers-1)/2+1)+0.34u+(master_fingers-1)/2*0.38u)}
* At enable the DAC and driver reference drains rise and kick the gate line up through their overlap
* capacitance, and only the 50 uA reference pulls it back down, which took up to 187 ns with the 2 um
* unit. The falling shunt line takes the same charge back through this capacitor. The drain steps
* change with corner (the driver reference drain sits at 0.15 V while disabled at tt and 0.38 V at
* ss_hot), so the value splits what is left between ss_hot, left high, and ff_cold, left low.
xcgk iref shunt cap_cmim w=23u l=23u ; 0.8 pF, set on the extracted core

* TRIM DAC
* Unit finger 10u/2u at about 3.6 uA and 0.11 V overdrive. The bits are switched at the gate because ss_cold leaves
* only about 0.19 V across the DAC. The 2 um length holds the output conductance down there, where a 1 um unit
* lost 5% of its current between 27 C, 1.2 V and the corner.
xmf rep iref vdd vdd sg13_lv_pmos w=2500u l=2u ng=250 as=476.5p ad=476.5p ps=2605.3u pd=2605.3u ; 250 fingers, 81% of nominal
xmb0 rep g0 vdd vdd sg13_lv_pmos w=100u l=2u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u ; 10 fingers, LSB 3.25% of nominal
xmb1 rep g1 vdd vdd sg13_lv_pmos w=200u l=2u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u
xmb2 rep g2 vdd vdd sg13_lv_pmos w=400u l=2u ng=40 as=77.5p ad=77.5p ps=425.5u pd=425.5u
xmb3 rep g3 vdd vdd sg13_lv_pmos w=800u l=2u ng=80 as=153.5p ad=153.5p ps=840.7u pd=840.7u

* BIT SWITCHES
* Each switch PMOS has its own well on the bit gate. With the body at vdd it sits near threshold at ss_cold
* (gate line near 0.55 V) and the bit gates lag the gate line by some 100 ns after enable.
xmtn0 iref sel[0] g0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtp0 iref selb[0] g0 g0 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpu0 g0 sel[0] vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtn1 iref sel[1] g1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp1 iref selb[1] g1 g1 sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpu1 g1 sel[1] vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtn2 iref sel[2] g2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp2 iref selb[2] g2 g2 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpu2 g2 sel[2] vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn3 iref sel[3] g3 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtp3 iref selb[3] g3 g3 sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; switches scale with bit gate area
xmpu3 g3 sel[3] vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls a 13 pF gate to vdd

* DRIVER REFERENCE
xmd idrv iref vdd vdd sg13_lv_pmos w=1840u l=2u ng=184 as=351.1p ad=351.1p ps=1920.2u pd=1920.2u ; 0.73 mA, 184 unit fingers, about 8.1 mA a side at tt

.ends core
