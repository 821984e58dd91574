* DEVICE UNDER TEST
* Shared by the whole-circuit benches. The last .param wins, so a deck overrides these defaults
* after including this file. code and trimming are driven by the trim search.
.param code=6 trimming=0 supply_from=1 supply_ramp=1n en_from=1 en_at=2n en_edge=100p
.param supply_inductance=0.3n

* EVENTS
* Defaults leave every source as a plain level. The settle bench moves them: vdd from vdd_start to
* vdd_end at step_at, vdd down to dip_to from dip_at for dip_for (edges of step_edge), en low from
* low_at for low_for, the trim pins named in flip_bits (trim[3] alone by default) to their other
* levels from flip_at (flip_ramp to get there, held for flip_for), and iref from a tester's transistor source in
* place of the ideal one. c_iref is what a tester or the routing puts on the pin.
.param vdd_start={vdd} vdd_end={vdd} step_at=1 step_edge=1n
.param dip_at=1 dip_to=0.7 dip_for=20n
.param low_at=1 low_for=5n
.param flip_at=1 flip_ramp=100p flip_for=2n flip_bits=8
.param iref_tester=0 c_iref=2p
.csparam trim_nominal = 5.92m

.include ../circuits/diabec.sp

* OPERATING-POINT GUESSES
* Near the trim condition at tt. Without them ngspice's direct Newton iteration failed at every
* operating point and each one went through gmin stepping, which took twice the time. The driver's
* base line and its devices' thermal nodes matter most, and the DAC's nodes follow the code's bits.
.nodeset v(xdut.b_p)=0.855 v(xdut.b_n)=0.855 v(xdut.xdrv.bd)=0.86 v(xdut.xdrv.bq)=0.855 v(xdut.xdrv.pu)=0.88
+ v(xdut.idrv)=0.43 v(xdut.xdrv.xqd.t)=3.5 v(xdut.xdrv.xqc.t)=0
+ v(xdut.xdrv.xqp0.t)=12.6 v(xdut.xdrv.xqp1.t)=12.6 v(xdut.xdrv.xqn0.t)=12.6 v(xdut.xdrv.xqn1.t)=12.6
.nodeset v(xdut.pbias)=0.75 v(xdut.xcore.rep)=0.82 v(iref)=0.78 v(xdut.xcore.nref)=0.58 v(xdut.xcore.nref_s)=0.26
+ v(xdut.xcore.sink_l)=0.265 v(xdut.xcore.sink_u)=0.375 v(xdut.xcore.cb_p)=0.69 v(xdut.xcore.vcas)=0.7
+ v(xdut.xcore.sz)=1.15 v(xdut.xcore.clamp)=0.74 v(xdut.xcore.park)=0.81
.nodeset v(xdut.xcore.d0)={bit0 ? 0.82 : 0.9} v(xdut.xcore.d1)={bit1 ? 0.82 : 0.9}
+ v(xdut.xcore.d2)={bit2 ? 0.82 : 0.9} v(xdut.xcore.d3)={bit3 ? 0.82 : 0.9}
+ v(xdut.xcore.pk0)={bit0 ? 0.81 : 0.9} v(xdut.xcore.pk1)={bit1 ? 0.81 : 0.9}
+ v(xdut.xcore.pk2)={bit2 ? 0.81 : 0.9} v(xdut.xcore.pk3)={bit3 ? 0.81 : 0.9}
+ v(xdut.xcore.gk0)={level*bit0} v(xdut.xcore.gk1)={level*bit1} v(xdut.xcore.gk2)={level*bit2}
+ v(xdut.xcore.gk3)={level*bit3} v(xdut.xcore.gs0)={level*(1-bit0)} v(xdut.xcore.gs1)={level*(1-bit1)}
+ v(xdut.xcore.gs2)={level*(1-bit2)} v(xdut.xcore.gs3)={level*(1-bit3)}
.param loop_inductance={l_loop}
xdut in_p in_n out vdd vcc_pa 0 iref en trim[3] trim[2] trim[1] trim[0] diabec
+ loop_inductance={loop_inductance}

* SUPPLIES
* A trim reading switches both supplies to 1.2 V. Tran starts from the PWL value at time zero, so
* supply_from = 0 powers the part up from nothing.
vvdd vdd_s 0 dc {trimming ? 1.2 : vdd_end} pwl(0 {supply_from*vdd_start} {supply_ramp} {vdd_start}
+ {step_at} {vdd_start} {step_at+step_edge} {vdd_end})
* The dip is a source in series, so that it needs no order against the step's times.
vdip vdd_d vdd_s dc 0 pwl(0 0 {dip_at} 0 {dip_at+step_edge} {dip_to-vdd_end} {dip_at+step_edge+dip_for} {dip_to-vdd_end}
+ {dip_at+2*step_edge+dip_for} 0)
rvdd vdd_d vdd_w 20m
lvdd vdd_w vdd {supply_inductance}
vccpa vcc_pa_s 0 dc {trimming ? 1.2 : vcc_pa} pwl(0 {supply_from*vcc_pa} {supply_ramp} {vcc_pa})
rvcc vcc_pa_s vcc_pa_w 20m
lvcc vcc_pa_w vcc_pa {supply_inductance}

* REFERENCE
* The bench current flows into the pin.
iref 0 iref dc {50u*(1-iref_tester)}
ciref iref 0 {c_iref}

* LOGIC PINS
.param level={trimming ? 1.2 : vdd}
ven en_s 0 dc {level} pwl(0 {en_from*supply_from*vdd} {supply_ramp} {en_from*vdd} {en_at} {en_from*vdd}
+ {en_at+en_edge} {vdd} {low_at} {vdd} {low_at+en_edge} 0 {low_at+low_for} 0 {low_at+low_for+en_edge} {vdd})
ren en_s en 100
.param bit3={floor(code/8) - 2*floor(code/16)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
.param flip3={floor(flip_bits/8) - 2*floor(flip_bits/16)} flip2={floor(flip_bits/4) - 2*floor(flip_bits/8)}
.param flip1={floor(flip_bits/2) - 2*floor(flip_bits/4)} flip0={flip_bits - 2*floor(flip_bits/2)}
.param other3={flip3 ? 1-bit3 : bit3} other2={flip2 ? 1-bit2 : bit2}
.param other1={flip1 ? 1-bit1 : bit1} other0={flip0 ? 1-bit0 : bit0}
vt3 t3_s 0 dc {level*bit3} pwl(0 {level*bit3} {flip_at} {level*bit3} {flip_at+flip_ramp} {level*other3}
+ {flip_at+flip_ramp+flip_for} {level*other3} {flip_at+2*flip_ramp+flip_for} {level*bit3})
vt2 t2_s 0 dc {level*bit2} pwl(0 {level*bit2} {flip_at} {level*bit2} {flip_at+flip_ramp} {level*other2}
+ {flip_at+flip_ramp+flip_for} {level*other2} {flip_at+2*flip_ramp+flip_for} {level*bit2})
vt1 t1_s 0 dc {level*bit1} pwl(0 {level*bit1} {flip_at} {level*bit1} {flip_at+flip_ramp} {level*other1}
+ {flip_at+flip_ramp+flip_for} {level*other1} {flip_at+2*flip_ramp+flip_for} {level*bit1})
vt0 t0_s 0 dc {level*bit0} pwl(0 {level*bit0} {flip_at} {level*bit0} {flip_at+flip_ramp} {level*other0}
+ {flip_at+flip_ramp+flip_for} {level*other0} {flip_at+2*flip_ramp+flip_for} {level*bit0})
rt3 t3_s trim[3] 100
rt2 t2_s trim[2] 100
rt1 t1_s trim[1] 100
rt0 t0_s trim[0] 100
