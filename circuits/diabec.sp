* COILS AND WIRING
* Global, so that the block studies use the same values as the top level.
.param l_input=0.228n l_load=0.195n l_emitter=1n l_loop=15p l_primary=200p l_damping=0.1n

.subckt diabec in_p in_n out vdd vcc_pa vss iref en trim[3] trim[2] trim[1] trim[0] loop_inductance={l_loop}

* CONTROL
xctl en trim[3] trim[2] trim[1] trim[0] sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt drv_off vdd vss bias_ctrl

* INPUT
xin in_p in_n b_p b_n ctin vss input_match
xlinp b_p ctin coil l={l_input} ; with its twin resonates the driver input
xlinn ctin b_n coil l={l_input}

* DRIVER
xdrv b_p b_n d_p d_n idrv pbias drv_off vdd vss driver
xldp d_p ctd coil l={l_load} ; driver load, shunt arm of the L-match
xldn d_n ctd coil l={l_load}
xlcm ctd vdd coil l={l_damping} ; DC path around the common-mode damping
xis d_p d_n ctd e_p e_n vdd vss interstage

* OUTPUT STAGE
xcore c_p c_n e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd vss core
xlep e_p vss coil l={l_emitter} ; emitter return, DC resistance copied by the replica
xlen e_n vss coil l={l_emitter}
* The base-loop inductance is estimated from the drawn base line and bypass bank at 13 to 20 pH.
xlbp bret_p vss loop l={loop_inductance}
xlbn bret_n vss loop l={loop_inductance}

* OUTPUT
xom c_p c_n out vcc_pa vss output_match
xout c_p vcc_pa c_n out vss transformer l={l_primary}
.ends diabec
