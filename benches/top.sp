* top bench: the whole amplifier from power-up, -2 dBm available at 24.125 GHz
.include dut.inc
.include trim_search.inc
.param supply_from=0 supply_ramp=2n en_from=0 en_at=3n
.param pin_dbm=-2 f0=24.125e9
.param rf_at=55n stop=80n tmax=50p
.csparam stop_time = {stop}
.csparam step_limit = {tmax}
.param emf={0.5*sqrt(10^(pin_dbm/10)*1e-3*400)}

* SOURCE AND LOAD
* 25 ohm a side. The tone comes on at 55 ns, once the bias has come up, and the solver picks its own
* steps, which stay under 2 ps while the tone is on. With the tone on from the start the bias came up
* late at ss_hot and still moved 1.2% in 5 ns at 75 ns, and 75 ns at 2 ps steps took up to 2000 CPU s.
vsp sp 0 dc 0 sin(0 {emf} {f0} {rf_at})
vsn sn 0 dc 0 sin(0 {-emf} {f0} {rf_at})
rsp sp in_p 25
rsn sn in_n 25
rload out 0 50

.control
set num_threads=1
save v(out) i(vccpa) i(vvdd) v(xdut.c_p) v(xdut.c_n) v(xdut.e_p) v(xdut.e_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
+ @q.xdut.xdrv.xqp0.qnpn13g2[ie]
+ @r.xdut.xlep.rdc[i] @r.xdut.xis.xcxp.r1[i] @c.xdut.xis.xcwep.c1[i] @r.xdut.xis.xcsp.r1[i]
+ @r.xdut.xlen.rdc[i] @r.xdut.xis.xcxn.r1[i] @c.xdut.xis.xcwen.c1[i] @r.xdut.xis.xcsn.r1[i]
+ v(xdut.d_p) v(xdut.d_n) v(xdut.b_p) v(xdut.b_n) @q.xdut.xdrv.xqp0.qnpn13g2[ic] @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ @q.xdut.xdrv.xqn0.qnpn13g2[ic] @q.xdut.xdrv.xqn1.qnpn13g2[ic]
tran 2p $&stop_time 0 $&step_limit

* FUNDAMENTAL
* Over the last 24 whole periods.
let omega = 2 * pi * 24.125e9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let start = stop_time - 24 / 24.125e9
meas tran out_cos integ vcos from=$&start to=$&stop_time
meas tran out_sin integ vsin from=$&start to=$&stop_time
let amplitude = 2 * sqrt(out_cos^2 + out_sin^2) / (stop_time - start)
let pout_dbm = 10 * log10(amplitude^2 / 100 * 1e3)
let ios = -i(vccpa)
meas tran ios_avg avg ios from=$&start to=$&stop_time
let ios_ma = 1e3 * ios_avg

* BIAS SETTLED
* Both supply currents over the 24 periods that end 5 ns before the window, and over the window.
* benches/settle_post.tcl turns them into the drift figures.
let ivdd = -i(vvdd)
let before_stop = start - 5n
let before_start = before_stop - 24 / 24.125e9
meas tran vdd_window avg ivdd from=$&start to=$&stop_time
meas tran vdd_before avg ivdd from=$&before_start to=$&before_stop
meas tran vcc_before avg ios from=$&before_start to=$&before_stop
echo "vdd_before $&vdd_before" > top_drift.txt
echo "vdd_window $&vdd_window" >> top_drift.txt
echo "vcc_before $&vcc_before" >> top_drift.txt
echo "vcc_window $&ios_avg" >> top_drift.txt
foreach at 10 20 30 40 50 55 60 65 70 75 80 85 90
  let average_stop = ($at) * 1e-9
  let average_start = average_stop - 24 / 24.125e9
  if (average_stop <= stop_time)
    meas tran vdd_then avg ivdd from=$&average_start to=$&average_stop
    meas tran vcc_then avg ios from=$&average_start to=$&average_stop
    echo "supply currents over 24 periods to $at ns: vdd $&vdd_then vcc_pa $&vcc_then"
  end
end

* STRESS AT THE FUNCTION DRIVE
* Twenty output instances share the vcc_pa current. The driver is read on one instance (Nx=5),
* its emitter current averaged over the same periods.
let vce = max(v(xdut.c_p) - v(xdut.e_p), v(xdut.c_n) - v(xdut.e_n))
let vcb = max(v(xdut.c_p) - v(xdut.xcore.b_p), v(xdut.c_n) - v(xdut.xcore.b_n))
let driver_ie = -@q.xdut.xdrv.xqp0.qnpn13g2[ie]
meas tran vce_peak_v max vce from=$&start to=$&stop_time
meas tran vcb_peak_v max vcb from=$&start to=$&stop_time
meas tran driver_avg avg driver_ie from=$&start to=$&stop_time
let output_instance_ma = ios_ma / 20
let driver_instance_ma = 1e3 * driver_avg

* PEAKS AT THE FUNCTION DRIVE
* The output instance is read outside the core as in the drive bench, a tenth of what its half sends
* into the emitter coil, the tap capacitor and the wire load less what the series capacitor brings,
* the larger half. The driver's emitters sit on vss, and its current is the largest of four devices.
let ie_p = @r.xdut.xlep.rdc[i] + @r.xdut.xis.xcxp.r1[i] + @c.xdut.xis.xcwep.c1[i] - @r.xdut.xis.xcsp.r1[i]
let ie_n = @r.xdut.xlen.rdc[i] + @r.xdut.xis.xcxn.r1[i] + @c.xdut.xis.xcwen.c1[i] - @r.xdut.xis.xcsn.r1[i]
let ie_one = max(ie_p, ie_n) / 10
let driver_vce = max(v(xdut.d_p), v(xdut.d_n))
let driver_vcb = max(v(xdut.d_p) - v(xdut.b_p), v(xdut.d_n) - v(xdut.b_n))
let driver_ic = max(max(@q.xdut.xdrv.xqp0.qnpn13g2[ic], @q.xdut.xdrv.xqp1.qnpn13g2[ic]),
+ max(@q.xdut.xdrv.xqn0.qnpn13g2[ic], @q.xdut.xdrv.xqn1.qnpn13g2[ic]))
meas tran ie_peak max ie_one from=$&start to=$&stop_time
meas tran driver_vce_peak_v max driver_vce from=$&start to=$&stop_time
meas tran driver_vcb_peak_v max driver_vcb from=$&start to=$&stop_time
meas tran driver_ic_peak max driver_ic from=$&start to=$&stop_time
let output_instance_peak_ma = 1e3 * ie_peak
let driver_instance_peak_ma = 1e3 * driver_ic_peak
print pout_dbm ios_ma output_instance_ma driver_instance_ma output_instance_peak_ma driver_instance_peak_ma
rusage time
.endc
.end
