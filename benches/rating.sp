* rating bench: a staircase of available input power at 24.125 GHz, every stress figure at each level
.include dut.inc
.include trim_search.inc
.param tlevel=15n
.csparam level_length = {tlevel}
.param amp1=0 amp2=0 amp3=0 amp4=0 amp5=0 amp6=0 amp7=0 amp8=0 amp9=0 amp10=0 amp11=0 amp12=0 amp13=0 amp14=0

* SOURCE
* 25 ohm a side, as in the top bench, so that a level's available power is the top bench's pin_dbm.
* The EMF per side steps every tlevel.
.param f0=24.125e9
.csparam tone = {f0}
bsp sp 0 v=(time < tlevel ? amp1 : time < 2*tlevel ? amp2 : time < 3*tlevel ? amp3 :
+ time < 4*tlevel ? amp4 : time < 5*tlevel ? amp5 : time < 6*tlevel ? amp6 :
+ time < 7*tlevel ? amp7 : time < 8*tlevel ? amp8 : time < 9*tlevel ? amp9 :
+ time < 10*tlevel ? amp10 : time < 11*tlevel ? amp11 : time < 12*tlevel ? amp12 :
+ time < 13*tlevel ? amp13 : amp14) * sin(2*pi*f0*time)
bsn sn 0 v=-(time < tlevel ? amp1 : time < 2*tlevel ? amp2 : time < 3*tlevel ? amp3 :
+ time < 4*tlevel ? amp4 : time < 5*tlevel ? amp5 : time < 6*tlevel ? amp6 :
+ time < 7*tlevel ? amp7 : time < 8*tlevel ? amp8 : time < 9*tlevel ? amp9 :
+ time < 10*tlevel ? amp10 : time < 11*tlevel ? amp11 : time < 12*tlevel ? amp12 :
+ time < 13*tlevel ? amp13 : amp14) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25

* LOAD
rload out 0 50

.control
set num_threads=1

* LEVELS
* Available input power in dBm, rising, fourteen of them to match the source. Steps of 1 dB cover
* the range where the drive bench's stress figures reach their limits at the fast corners, and the
* last level is the top bench's function drive, for the cross-check.
set levels = ( -30 -25 -23 -22 -21 -20 -19 -18 -17 -16 -15 -12 -7 -2 )
set index = 1
foreach level $levels
  let emf = 0.5 * sqrt(10^(($level) / 10) * 1e-3 * 400)
  alterparam amp$index = $&emf
  let next = $index + 1
  set index = "$&next"
end
if ($index <> 15)
  echo "Error: the source holds 14 levels, the list does not"
  quit 1
end
reset

save v(out) i(vccpa) i(vvdd) v(xdut.c_p) v(xdut.c_n) v(xdut.e_p) v(xdut.e_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
+ @r.xdut.xlep.rdc[i] @r.xdut.xis.xcxp.r1[i] @c.xdut.xis.xcwep.c1[i] @r.xdut.xis.xcsp.r1[i]
+ @r.xdut.xlen.rdc[i] @r.xdut.xis.xcxn.r1[i] @c.xdut.xis.xcwen.c1[i] @r.xdut.xis.xcsn.r1[i]
+ v(xdut.d_p) v(xdut.d_n) v(xdut.b_p) v(xdut.b_n) @q.xdut.xdrv.xqp0.qnpn13g2[ic] @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ @q.xdut.xdrv.xqn0.qnpn13g2[ic] @q.xdut.xdrv.xqn1.qnpn13g2[ic]
let tstop = 14 * level_length
tran 0.5p $&tstop 0 0.5p

let omega = 2 * pi * tone
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let ios = -i(vccpa)
let ivdd = -i(vvdd)

* STRESS
* The output pair and its instance current as in the top bench, the instance a tenth of the larger
* half read outside the core. The driver's emitters sit on vss, and its current is the largest of
* four devices.
let vce = max(v(xdut.c_p) - v(xdut.e_p), v(xdut.c_n) - v(xdut.e_n))
let vcb = max(v(xdut.c_p) - v(xdut.xcore.b_p), v(xdut.c_n) - v(xdut.xcore.b_n))
let ie_p = @r.xdut.xlep.rdc[i] + @r.xdut.xis.xcxp.r1[i] + @c.xdut.xis.xcwep.c1[i] - @r.xdut.xis.xcsp.r1[i]
let ie_n = @r.xdut.xlen.rdc[i] + @r.xdut.xis.xcxn.r1[i] + @c.xdut.xis.xcwen.c1[i] - @r.xdut.xis.xcsn.r1[i]
let ie_one = max(ie_p, ie_n) / 10
let driver_vce = max(v(xdut.d_p), v(xdut.d_n))
let driver_vcb = max(v(xdut.d_p) - v(xdut.b_p), v(xdut.d_n) - v(xdut.b_n))
let driver_ic = max(max(@q.xdut.xdrv.xqp0.qnpn13g2[ic], @q.xdut.xdrv.xqp1.qnpn13g2[ic]),
+ max(@q.xdut.xdrv.xqn0.qnpn13g2[ic], @q.xdut.xdrv.xqn1.qnpn13g2[ic]))

* WINDOWS
* The last 24 whole periods of each level, and for the settling check both supply currents over the
* 24 periods that end 5 ns before it, as the top bench reads them.
echo "level pin_dbm pout_dbm vce_peak_v vcb_peak_v ie_peak_ma driver_vce_peak_v driver_vcb_peak_v driver_ic_peak_ma vdd_before_ma vdd_window_ma vcc_before_ma vcc_window_ma" > rating_levels.txt
set index = 1
foreach level $levels
  let stop = $index * level_length
  let start = stop - 24 / tone
  let before_stop = start - 5n
  let before_start = before_stop - 24 / tone
  set t1 = "$&stop"
  set t0 = "$&start"
  set b1 = "$&before_stop"
  set b0 = "$&before_start"
  meas tran level_cos integ vcos from=$t0 to=$t1
  meas tran level_sin integ vsin from=$t0 to=$t1
  meas tran level_vce max vce from=$t0 to=$t1
  meas tran level_vcb max vcb from=$t0 to=$t1
  meas tran level_ie max ie_one from=$t0 to=$t1
  meas tran level_driver_vce max driver_vce from=$t0 to=$t1
  meas tran level_driver_vcb max driver_vcb from=$t0 to=$t1
  meas tran level_driver_ic max driver_ic from=$t0 to=$t1
  meas tran level_vdd_window avg ivdd from=$t0 to=$t1
  meas tran level_vdd_before avg ivdd from=$b0 to=$b1
  meas tran level_vcc_window avg ios from=$t0 to=$t1
  meas tran level_vcc_before avg ios from=$b0 to=$b1
  let width = stop - start
  let amplitude = 2 * sqrt(level_cos^2 + level_sin^2) / width
  let pout = 10 * log10(amplitude^2 / 100 * 1e3)
  let ie_ma = 1e3 * level_ie
  let driver_ic_ma = 1e3 * level_driver_ic
  let vdd_before_ma = 1e3 * level_vdd_before
  let vdd_window_ma = 1e3 * level_vdd_window
  let vcc_before_ma = 1e3 * level_vcc_before
  let vcc_window_ma = 1e3 * level_vcc_window
  echo "level $index at $level dBm: vdd $&vdd_before_ma mA 5 ns before the window, $&vdd_window_ma mA in it, vcc_pa $&vcc_before_ma and $&vcc_window_ma mA"
  echo "$index $level $&pout $&level_vce $&level_vcb $&ie_ma $&level_driver_vce $&level_driver_vcb $&driver_ic_ma $&vdd_before_ma $&vdd_window_ma $&vcc_before_ma $&vcc_window_ma" >> rating_levels.txt
  let next = $index + 1
  set index = "$&next"
end
rusage time
.endc
.end
