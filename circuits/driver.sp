.subckt driver b_p b_n c_p c_n idrv pbias drv_off vdd vss

* CE PAIR
xqp0 c_p b_p vss vss npn13G2 Nx=5 ; about 3.7 mA, 0.73 mA an emitter, which eases the collector knee at ss_hot
xqp1 c_p b_p vss vss npn13G2 Nx=5
xqn0 c_n b_n vss vss npn13G2 Nx=5
xqn1 c_n b_n vss vss npn13G2 Nx=5

* NEUTRALIZATION
* C_BC of a side read 14.4 fF from Y12 with eight emitters at 6 mA. Ten emitters scale it to 18 fF,
* and the differential reverse gain at tt is least (-66 dB) with this size.
xcnp c_p b_n cap_cmim w=3.46u l=3.46u ; 18 fF
xcnn c_n b_p cap_cmim w=3.46u l=3.46u

* BIAS MIRROR
* The diode's base resistor is ten times the feed, so its base current drops what a side's base current drops in its feed.
* The reference drains into the mirror collector, which the PMOS follower holds near 0.4 V. That leaves
* the core's reference PMOS 0.6 V or more at 1.08 V, where it had 0.13 V across it with a diode-connected
* mirror. The base current comes from a pull-up mirrored off the master, with enough to spare that the
* follower stays on and the base line stays stiff under drive.
xqd idrv bq vss vss npn13G2 Nx=1 ; one emitter against ten a side
* The clamp holds the mirror collector one VBE up while the base line slews after enable or power-up.
* Without it the collector wound up to vdd, and the driver overshot to 2.2 times its current while it
* came back down. At 0.4 V in operation the clamp draws next to nothing.
xqc idrv idrv vss vss npn13G2 Nx=2
xrx bd bq vss rppd w=0.5u l=9.61u ; 5 kohm, ten times the feed
xcx bd bq cap_cmim w=8.2u l=8.2u ; 0.1 pF, bypasses the diode's base resistor inside the mirror loop
xmf vss idrv bd bd sg13_lv_pmos w=40u l=0.13u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u ; own well, 0.4 to 0.5 V below the base line
* The operating point failed to converge for one of 20 mismatch samples at tt (trim reading at code 15)
* with the follower as the only path between the lines. This 100 kohm leak gives it one, for 0.6% more driver current.
xrl bd idrv vss rppd w=0.5u l=196u ; 100 kohm
xmpu pu pbias vdd vdd sg13_lv_pmos w=220u l=1u ng=44 as=41.2p ad=41.2p ps=251.4u pd=251.4u ; 157 uA at tt, 137 uA at ss_cold, short unit keeps the gate line light
xmsw bd drv_off pu vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=28.82u pd=28.82u ; opens the pull-up while disabled
* Feeds of 370 ohm gained 0.12 dB of compression at ss_hot, but after a 20 ns dip of vdd to 0.7 V
* the driver then overshot to 2.2 times its current and the vdd current to 2.08 times (ff_cold).
xrfp bd b_p vss rppd w=0.5u l=0.77u ; 500 ohm, low enough that the DC current rises with drive
xrfn bd b_n vss rppd w=0.5u l=0.77u
xcb0 idrv vss cap_cmim w=18.2u l=18.2u ; 0.5 pF, dominant pole of the mirror loop
xcb1 idrv vss cap_cmim w=18.2u l=18.2u

* DISABLE SHUNT
* Both lines are held low while disabled, so the follower is on at enable and the base line rises
* with the mirror collector instead of overshooting through the pull-up.
xmoff idrv drv_off vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.3p ad=0.95p ps=8.04u pd=5.38u ; sinks the reference below 0.2 V
xmoffb bd drv_off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUPPLY DECOUPLING
xcd0 vdd vss cap_cmim w=26u l=26u ; 1 pF each, local charge for the driver swing
xcd1 vdd vss cap_cmim w=26u l=26u
xcd2 vdd vss cap_cmim w=26u l=26u
xcd3 vdd vss cap_cmim w=26u l=26u
* The series RC holds the ring of 0.3 to 1 nH of package inductance against the lossless capacitors to a
* Q near 1.6. Without it they ring for hundreds of cycles after every enable edge and power step.
xrdd vdd vdd_damp vss rsil w=2u l=2.56u ; 13.4 ohm, equal Q at 0.3 and 1 nH
xcdd0 vdd_damp vss cap_cmim w=26u l=26u ; 8 pF in all, twice the decoupling
xcdd1 vdd_damp vss cap_cmim w=26u l=26u
xcdd2 vdd_damp vss cap_cmim w=26u l=26u
xcdd3 vdd_damp vss cap_cmim w=26u l=26u
xcdd4 vdd_damp vss cap_cmim w=26u l=26u
xcdd5 vdd_damp vss cap_cmim w=26u l=26u
xcdd6 vdd_damp vss cap_cmim w=26u l=26u
xcdd7 vdd_damp vss cap_cmim w=26u l=26u

* WIRE LOAD
xcwbp b_p vss cparasitic c=4f
xcwbn b_n vss cparasitic c=4f
xcwcp c_p vss cparasitic c=6f
xcwcn c_n vss cparasitic c=6f
xcwi idrv vss cparasitic c=8f
xcwd bd vss cparasitic c=8f
.ends driver
