* drive bench: AC gain, then one staircase transient to above 6 dBm out
.include dut.inc
.include trim_search.inc
.param tstep=6n
.csparam step_length = {tstep}
.param amp1=0 amp2=0 amp3=0 amp4=0 amp5=0 amp6=0 amp7=0 amp8=0

* SOURCE
* 25 ohm a side. The AC sources carry the small-signal gain run and the B sources the staircase,
* whose EMF per side steps every tstep.
.param f0=24.125e9
.csparam tone = {f0}
vacp sp spb dc 0 ac 0.5
vacn sn snb dc 0 ac 0.5 180
bsp spb 0 v=(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : time < 4*tstep ? amp4 :
+ time < 5*tstep ? amp5 : time < 6*tstep ? amp6 : time < 7*tstep ? amp7 : amp8) * sin(2*pi*f0*time)
bsn snb 0 v=-(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : time < 4*tstep ? amp4 :
+ time < 5*tstep ? amp5 : time < 6*tstep ? amp6 : time < 7*tstep ? amp7 : amp8) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25

* LOAD
rload out 0 50

.control
set num_threads=1

* SMALL-SIGNAL GAIN
ac lin 1 $&tone $&tone
let ac_gain_db = db(2 * mag(v(out)))
print ac_gain_db
set gain_ac = "$&ac_gain_db"
echo "ac_gain_db $gain_ac" > drive_steps.txt
echo "step pin_dbm pout_dbm ios_ma pdc_mw vce_peak_v vcb_peak_v ie_peak_ma driver_vce_peak_v driver_vcb_peak_v driver_ic_peak_ma" >> drive_steps.txt

* STAIRCASE
* Output targets in dBm. The first is small-signal for the check against AC, and the last is driven
* 2 dB harder so that 6 dBm is bracketed even with some compression.
set targets = ( -15 -1 1 2.5 4 5.5 7 9 )
set pins = ( )
set index = 1
foreach target $targets
  let pin = ($target) - ($gain_ac)
  if $index = 8
    let pin = pin + 2
  end
  let emf = 0.5 * sqrt(10^(pin / 10) * 1e-3 * 400)
  set pins = ( $pins "$&pin" )
  alterparam amp$index = $&emf
  let next = $index + 1
  set index = "$&next"
end
reset

save v(out) i(vccpa) i(vvdd) v(vdd_s) v(vcc_pa_s) v(xdut.c_p) v(xdut.c_n) v(xdut.e_p) v(xdut.e_n)
+ v(xdut.xcore.b_p) v(xdut.xcore.b_n)
+ @r.xdut.xlep.rdc[i] @r.xdut.xis.xcxp.r1[i] @c.xdut.xis.xcwep.c1[i] @r.xdut.xis.xcsp.r1[i]
+ v(xdut.d_p) v(xdut.d_n) v(xdut.b_p) v(xdut.b_n) @q.xdut.xdrv.xqp0.qnpn13g2[ic] @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ @q.xdut.xdrv.xqn0.qnpn13g2[ic] @q.xdut.xdrv.xqn1.qnpn13g2[ic]
let tstop = 8 * step_length
tran 0.5p $&tstop 0 0.5p

let omega = 2 * pi * tone
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let pdc = -i(vvdd) * v(vdd_s) - i(vccpa) * v(vcc_pa_s)
let vce = max(v(xdut.c_p) - v(xdut.e_p), v(xdut.c_n) - v(xdut.e_n))
let vcb = max(v(xdut.c_p) - v(xdut.xcore.b_p), v(xdut.c_n) - v(xdut.xcore.b_n))
let ios = -i(vccpa)

* EMITTER CURRENT
* The ten instances of a half share e_p. The current that they send into the emitter coil, the tap
* capacitor and the wire load, less what the series capacitor brings, is read outside the core, so
* that the reading holds once the core is extracted with merged devices.
let ie_half = @r.xdut.xlep.rdc[i] + @r.xdut.xis.xcxp.r1[i] + @c.xdut.xis.xcwep.c1[i] - @r.xdut.xis.xcsp.r1[i]
let ie_one = ie_half / 10

* DRIVER
* The emitters sit on vss, the bench's ground. The current is the largest of the four devices.
let driver_vce = max(v(xdut.d_p), v(xdut.d_n))
let driver_vcb = max(v(xdut.d_p) - v(xdut.b_p), v(xdut.d_n) - v(xdut.b_n))
let driver_ic = max(max(@q.xdut.xdrv.xqp0.qnpn13g2[ic], @q.xdut.xdrv.xqp1.qnpn13g2[ic]),
+ max(@q.xdut.xdrv.xqn0.qnpn13g2[ic], @q.xdut.xdrv.xqn1.qnpn13g2[ic]))

* WINDOWS
* The last 24 whole periods of each step.
set index = 1
foreach pin $pins
  let stop = $index * step_length
  let start = stop - 24 / tone
  set t1 = "$&stop"
  set t0 = "$&start"
  meas tran step_cos integ vcos from=$t0 to=$t1
  meas tran step_sin integ vsin from=$t0 to=$t1
  meas tran step_ios avg ios from=$t0 to=$t1
  meas tran step_pdc avg pdc from=$t0 to=$t1
  meas tran step_vce max vce from=$t0 to=$t1
  meas tran step_vcb max vcb from=$t0 to=$t1
  meas tran step_ie max ie_one from=$t0 to=$t1
  meas tran step_driver_vce max driver_vce from=$t0 to=$t1
  meas tran step_driver_vcb max driver_vcb from=$t0 to=$t1
  meas tran step_driver_ic max driver_ic from=$t0 to=$t1
  let width = stop - start
  let amplitude = 2 * sqrt(step_cos^2 + step_sin^2) / width
  let pout = 10 * log10(amplitude^2 / 100 * 1e3)
  let ios_ma = 1e3 * step_ios
  let pdc_mw = 1e3 * step_pdc
  let ie_ma = 1e3 * step_ie
  let driver_ic_ma = 1e3 * step_driver_ic
  echo "$index $pin $&pout $&ios_ma $&pdc_mw $&step_vce $&step_vcb $&ie_ma $&step_driver_vce $&step_driver_vcb $&driver_ic_ma" >> drive_steps.txt
  let next = $index + 1
  set index = "$&next"
end
rusage time
.endc
.end
