* output-stage study: the pair with the real interstage, emitter coils and output match, driven
* by a Norton current at the driver collectors, in one staircase
.include ../circuits/diabec.sp
.param code=6 tstep=4n
.param amp1=0.3m amp2=2.5m amp3=3.5m amp4=4.5m amp5=5.5m amp6=7m

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vccpa vcc_pa 0 {vcc_pa}
iref 0 iref 50u
vs3 sel[3] 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vs2 sel[2] 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vs1 sel[1] 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vs0 sel[0] 0 {vdd*(code - 2*floor(code/2))}
vb3 selb[3] 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vb2 selb[2] 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vb1 selb[1] 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vb0 selb[0] 0 {vdd*(1 - code + 2*floor(code/2))}
vsh shunt 0 0
rdrv idrv 0 1k

* DRIVER STAND-IN
* An ideal Norton current behind 3.9 kohm and 26 fF a side, stepping every tstep. The driver's own
* output is near 500 ohm and 45 fF, so this stand-in leaves the common mode lightly damped.
.param f0=24.125e9
bip 0 d_p i=(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : time < 4*tstep ? amp4 :
+ time < 5*tstep ? amp5 : amp6) * sin(2*pi*f0*time)
bin 0 d_n i=-(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : time < 4*tstep ? amp4 :
+ time < 5*tstep ? amp5 : amp6) * sin(2*pi*f0*time)
rop d_p vdd 3.9k
ron d_n vdd 3.9k
cop d_p 0 26f
con d_n 0 26f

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
save v(out) i(vccpa)
tran 0.5p 24n 0 0.5p
let omega = 2 * pi * 24.125e9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let ios = -i(vccpa)
foreach step 1 2 3 4 5 6
  let stop = $step * 4n
  let start = stop - 24 / 24.125e9
  meas tran step_cos integ vcos from=$&start to=$&stop
  meas tran step_sin integ vsin from=$&start to=$&stop
  meas tran step_ios avg ios from=$&start to=$&stop
  let amplitude = 2 * sqrt(step_cos^2 + step_sin^2) / (stop - start)
  let pout = 10 * log10(amplitude^2 / 100 * 1e3)
  let ios_ma = 1e3 * step_ios
  echo "study step $step pout_dbm $&pout ios_ma $&ios_ma"
end
rusage time
.endc
.end
