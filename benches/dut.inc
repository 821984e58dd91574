* DEVICE UNDER TEST
* Shared by the whole-circuit benches. The last .param wins, so a deck overrides these defaults
* after including this file. code and trimming are driven by the trim search.
.param code=6 trimming=0 supply_from=1 supply_ramp=1n en_from=1 en_at=1n en_edge=100p
.param supply_inductance=0.3n
.csparam trim_nominal = 5.92m

.include ../circuits/diabec.sp
.param loop_inductance={l_loop}
xdut in_p in_n out vdd vcc_pa 0 iref en trim[3] trim[2] trim[1] trim[0] diabec
+ loop_inductance={loop_inductance}

* SUPPLIES
* A trim reading switches both supplies to 1.2 V. Tran starts from the PWL value at time zero, so
* supply_from = 0 powers the part up from nothing.
vvdd vdd_s 0 dc {trimming ? 1.2 : vdd} pwl(0 {supply_from*vdd} {supply_ramp} {vdd})
rvdd vdd_s vdd_w 20m
lvdd vdd_w vdd {supply_inductance}
vccpa vcc_pa_s 0 dc {trimming ? 1.2 : vcc_pa} pwl(0 {supply_from*vcc_pa} {supply_ramp} {vcc_pa})
rvcc vcc_pa_s vcc_pa_w 20m
lvcc vcc_pa_w vcc_pa {supply_inductance}

* REFERENCE
iref iref 0 dc 50u
ciref iref 0 2p

* LOGIC PINS
.param level={trimming ? 1.2 : vdd}
ven en_s 0 dc {level} pwl(0 {en_from*vdd} {en_at} {en_from*vdd} {en_at+en_edge} {vdd})
ren en_s en 100
vt3 t3_s 0 {level*(floor(code/8) - 2*floor(code/16))}
vt2 t2_s 0 {level*(floor(code/4) - 2*floor(code/8))}
vt1 t1_s 0 {level*(floor(code/2) - 2*floor(code/4))}
vt0 t0_s 0 {level*(code - 2*floor(code/2))}
rt3 t3_s trim[3] 100
rt2 t2_s trim[2] 100
rt1 t1_s trim[1] 100
rt0 t0_s trim[0] 100
