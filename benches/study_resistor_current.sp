* resistor current study: DC and RMS current of every kit resistor, quiescent, near 6 dBm and at the function drive
.include dut.inc
.include trim_search.inc
.param tstep=6n f0=24.125e9
.param amp1=0 amp2=0

* SOURCE AND LOAD
* 25 ohm a side. The first step aims at 6 dBm from the small-signal gain and the second is the
* -2 dBm available of the function rows.
vacp sp spb dc 0 ac 0.5
vacn sn snb dc 0 ac 0.5 180
bsp spb 0 v=(time < tstep ? amp1 : amp2) * sin(2*pi*f0*time)
bsn snb 0 v=-(time < tstep ? amp1 : amp2) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25
rload out 0 50

.control
set num_threads=1
set resistors = ( xcore.xrfp xcore.xrfn xcore.xrdp xcore.xrdn xcore.xrb0 xcore.xrb1 xcore.xrb2 xcore.xrb3 )
set resistors = ( $resistors xcore.xre0 xcore.xre1 xcore.xre2 xcore.xre3 )
set resistors = ( $resistors xdrv.xrx xdrv.xrl xdrv.xrfp xdrv.xrfn xdrv.xrdd xin.xrct xis.xrcma1 xom.xrdp )

* QUIESCENT
op
foreach name $resistors
  let iq = 1e3 * abs(@n.xdut.{$name}.nr1[ibody])
  echo "quiescent $name $&iq"
end

* DRIVE LEVELS
ac lin 1 24.125e9 24.125e9
let gain = db(2 * mag(v(out)))
let pin1 = 6 - gain
let emf1 = 0.5 * sqrt(10^(pin1 / 10) * 1e-3 * 400)
let emf2 = 0.5 * sqrt(10^(-2 / 10) * 1e-3 * 400)
alterparam amp1 = $&emf1
alterparam amp2 = $&emf2
reset

save v(out)
foreach name $resistors
  save @n.xdut.{$name}.nr1[ibody]
end
tran 2p 12n 0 2p

* WINDOWS
* The last 24 whole periods of each step, as in the drive bench.
let omega = 2 * pi * 24.125e9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
foreach step 1 2
  let stop = $step * 6n
  let start = stop - 24 / 24.125e9
  set t1 = "$&stop"
  set t0 = "$&start"
  meas tran out_cos integ vcos from=$t0 to=$t1
  meas tran out_sin integ vsin from=$t0 to=$t1
  let amplitude = 2 * sqrt(out_cos^2 + out_sin^2) / (stop - start)
  let pout = 10 * log10(amplitude^2 / 100 * 1e3)
  echo "step $step pout_dbm $&pout"
  foreach name $resistors
    let ibody = 1e3 * @n.xdut.{$name}.nr1[ibody]
    meas tran iavg avg ibody from=$t0 to=$t1
    meas tran irms rms ibody from=$t0 to=$t1
    let iavg_abs = abs(iavg)
    echo "step $step $name $&iavg_abs $&irms"
  end
end
rusage time
.endc
.end
