* driver study: input match, driver and interstage into 16 ohm emitter stand-ins, one staircase
.param drive_dbm1=-35 drive_dbm2=-20 drive_dbm3=-17 drive_dbm4=-14 drive_dbm5=-12 drive_dbm6=-10 tstep=4n

* SUPPLIES
vvdd vdd 0 {vdd}
vdrv vdd idrv_s 0
idrv idrv_s idrv 1.08m
vshunt drv_off 0 0

* SOURCE
* 25 ohm a side, EMF per side from the available power of each step.
.param f0=24.125e9
.param e1={0.5*sqrt(10^(drive_dbm1/10)*0.4)} e2={0.5*sqrt(10^(drive_dbm2/10)*0.4)} e3={0.5*sqrt(10^(drive_dbm3/10)*0.4)}
.param e4={0.5*sqrt(10^(drive_dbm4/10)*0.4)} e5={0.5*sqrt(10^(drive_dbm5/10)*0.4)} e6={0.5*sqrt(10^(drive_dbm6/10)*0.4)}
bsp sp 0 v=(time < tstep ? e1 : time < 2*tstep ? e2 : time < 3*tstep ? e3 : time < 4*tstep ? e4 :
+ time < 5*tstep ? e5 : e6) * sin(2*pi*f0*time)
bsn sn 0 v=-(time < tstep ? e1 : time < 2*tstep ? e2 : time < 3*tstep ? e3 : time < 4*tstep ? e4 :
+ time < 5*tstep ? e5 : e6) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25

* DRIVER AND ITS LOAD
* The pair's emitters are replaced by 16 ohm, their resistance at ss_hot.
xin in_p in_n b_p b_n ctin 0 input_match
xlinp b_p ctin coil l=0.275n
xlinn ctin b_n coil l=0.275n
xdrv b_p b_n d_p d_n idrv drv_off vdd 0 driver
xldp d_p ctd coil l=0.216n
xldn d_n ctd coil l=0.216n
xis d_p d_n ctd e_p e_n vdd 0 interstage
xlep e_p 0 coil l=1n
xlen e_n 0 coil l=1n
rep e_p ex_p 16
ren e_n ex_n 16
cep ex_p 0 10p
cen ex_n 0 10p

.control
set num_threads=1
save v(e_p) v(e_n) v(d_p)
tran 0.5p 24n 0 0.5p
let omega = 2 * pi * 24.125e9
let ve = v(e_p) - v(e_n)
let vcos = ve * cos(omega * time)
let vsin = ve * sin(omega * time)
foreach step 1 2 3 4 5 6
  let stop = $step * 4n
  let start = stop - 24 / 24.125e9
  meas tran step_cos integ vcos from=$&start to=$&stop
  meas tran step_sin integ vsin from=$&start to=$&stop
  meas tran step_dmin min v(d_p) from=$&start to=$&stop
  let amplitude = 2 * sqrt(step_cos^2 + step_sin^2) / (stop - start)
  let emitter_mw = 1e3 * amplitude^2 / (2 * 32)
  echo "study step $step emitter_mw $&emitter_mw collector_min_v $&step_dmin"
end
rusage time
.endc
.end
