* OUTPUT-STAGE BLOCK
* The pair with the interstage, emitter coils, base loops, output match and transformer into 50 ohm,
* driven at the driver collectors by a Norton stand-in for the driver's output. Included after the
* corner's header and netlist. The generated deck sets drive1 to drive6, the current amplitude a side
* of each step, tstep and the stand-in's conductances and capacitances.
.include ../circuits/diabec.sp
.param code=6 trimming=0 tstep=3n
.param differential_conductance=0.25m differential_capacitance=26f common_conductance=0.25m common_capacitance=26f
.param drive1=0 drive2=0 drive3=0 drive4=0 drive5=0 drive6=0
.csparam trim_nominal = 5.92m
.csparam step_length = {tstep}
.csparam drive_1={drive1} drive_2={drive2} drive_3={drive3} drive_4={drive4} drive_5={drive5} drive_6={drive6}

* SUPPLIES AND BIAS
* The supplies switch to 1.2 V for a trim reading. The select lines stand in for bias_ctrl with en high.
vvdd vdd 0 dc {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 dc {trimming ? 1.2 : vcc_pa}
iref 0 iref dc 50u
.param level={trimming ? 1.2 : vdd}
vs3 sel[3] 0 {level*(floor(code/8) - 2*floor(code/16))}
vs2 sel[2] 0 {level*(floor(code/4) - 2*floor(code/8))}
vs1 sel[1] 0 {level*(floor(code/2) - 2*floor(code/4))}
vs0 sel[0] 0 {level*(code - 2*floor(code/2))}
vb3 selb[3] 0 {level*(1 - floor(code/8) + 2*floor(code/16))}
vb2 selb[2] 0 {level*(1 - floor(code/4) + 2*floor(code/8))}
vb1 selb[1] 0 {level*(1 - floor(code/2) + 2*floor(code/4))}
vb0 selb[0] 0 {level*(1 - code + 2*floor(code/2))}
vshunt shunt 0 0
vreference idrv 0 0.4 ; where the driver's follower mirror holds the reference drain

* DRIVER STAND-IN
* Norton currents with the driver's own output admittance at the corner, as the driver block measures
* it: differential at 24.125 GHz and common mode at 48.25 GHz. The handed-over current is worked out
* with the same admittance. The driver's common mode is far lossier than its differential mode, which
* resistors and capacitors a side cannot give, so each mode's voltage (the common mode against vdd)
* drives its own resistor and capacitor, whose current is drawn from both sides. With the differential
* admittance on both modes the pair rang near 110 GHz in common mode at ff_cold, which the real
* driver damps. A B-source ddt() would be dropped by AC analysis, hence the real capacitors.
.param f0=24.125e9
iacp 0 d_p dc 0 ac 1
iacn 0 d_n dc 0 ac 1 180
bdp 0 d_p i=(time < tstep ? drive1 : time < 2*tstep ? drive2 : time < 3*tstep ? drive3 :
+ time < 4*tstep ? drive4 : time < 5*tstep ? drive5 : drive6) * sin(2*pi*f0*time)
bdn 0 d_n i=-(time < tstep ? drive1 : time < 2*tstep ? drive2 : time < 3*tstep ? drive3 :
+ time < 4*tstep ? drive4 : time < 5*tstep ? drive5 : drive6) * sin(2*pi*f0*time)
bdifferential differential 0 v=(v(d_p) - v(d_n))/2
vdifferential differential differential_load 0
rdifferential differential_load 0 {1/differential_conductance}
cdifferential differential_load 0 {differential_capacitance}
bcommon common 0 v=(v(d_p) + v(d_n))/2 - v(vdd)
vcommon common common_load 0
rcommon common_load 0 {1/common_conductance}
ccommon common_load 0 {common_capacitance}
fdp d_p 0 vdifferential 1
fdn d_n 0 vdifferential -1
fcp d_p 0 vcommon 1
fcn d_n 0 vcommon 1

* OUTPUT STAGE
xldp d_p ctd coil l={l_load}
xldn d_n ctd coil l={l_load}
xis d_p d_n ctd e_p e_n vdd 0 interstage
xcore c_p c_n e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd 0 core
xlep e_p 0 coil l={l_emitter}
xlen e_n 0 coil l={l_emitter}
xlbp bret_p 0 loop l={l_loop}
xlbn bret_n 0 loop l={l_loop}
xom c_p c_n out vcc_pa 0 output_match
xout c_p vcc_pa c_n out 0 transformer l={l_primary}
rload out 0 50

.control
set num_threads=1

* SMALL SIGNAL
* Output amplitude for 1 A a side.
ac lin 1 24.125e9 24.125e9
let transimpedance = mag(v(out))
echo "transimpedance $&transimpedance" > output_stage.txt

* STAIRCASE
if (drive_1 > 0)
  save v(out) i(vccpa)
  let tstop = 6 * step_length
  tran 1p $&tstop 0 1p
  let omega = 2 * pi * 24.125e9
  let vcos = v(out) * cos(omega * time)
  let vsin = v(out) * sin(omega * time)
  let ios = -i(vccpa)
  echo "step drive_a output_v current_a" >> output_stage.txt
  foreach index 1 2 3 4 5 6
    let stop = $index * step_length
    let start = stop - 24 / 24.125e9
    set t1 = "$&stop"
    set t0 = "$&start"
    meas tran step_cos integ vcos from=$t0 to=$t1
    meas tran step_sin integ vsin from=$t0 to=$t1
    meas tran step_ios avg ios from=$t0 to=$t1
    let amplitude = 2 * sqrt(step_cos^2 + step_sin^2) / (stop - start)
    let drive = drive_$index
    echo "$index $&drive $&amplitude $&step_ios" >> output_stage.txt
  end
end
rusage time
.endc
