* top bench: the whole amplifier from power-up, -2 dBm available at 24.125 GHz
.include dut.inc
.include trim_search.inc
.param supply_from=0 supply_ramp=2n en_from=0 en_at=3n
.param pin_dbm=-2 f0=24.125e9
.param emf={0.5*sqrt(10^(pin_dbm/10)*1e-3*400)}

* SOURCE AND LOAD
* 25 ohm a side, the tone on from the start.
vsp sp 0 dc 0 sin(0 {emf} {f0})
vsn sn 0 dc 0 sin(0 {-emf} {f0})
rsp sp in_p 25
rsn sn in_n 25
rload out 0 50

.control
set num_threads=1
save v(out) i(vccpa) i(vvdd) v(xdut.c_p) v(xdut.c_n) v(xdut.e_p) v(xdut.e_n) v(xdut.xcore.b_p) v(xdut.xcore.b_n)
+ @q.xdut.xdrv.xqp0.qnpn13g2[ie]
tran 2p 20n 0 2p

* FUNDAMENTAL
* Over the last 24 whole periods.
let omega = 2 * pi * 24.125e9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let start = 20n - 24 / 24.125e9
meas tran out_cos integ vcos from=$&start to=20n
meas tran out_sin integ vsin from=$&start to=20n
let amplitude = 2 * sqrt(out_cos^2 + out_sin^2) / (20n - start)
let pout_dbm = 10 * log10(amplitude^2 / 100 * 1e3)
let ios = -i(vccpa)
meas tran ios_avg avg ios from=$&start to=20n
let ios_ma = 1e3 * ios_avg

* STRESS AT THE FUNCTION DRIVE
* Twenty output instances share the vcc_pa current. The driver is read on one instance (Nx=5),
* its emitter current averaged over the same periods.
let vce = max(v(xdut.c_p) - v(xdut.e_p), v(xdut.c_n) - v(xdut.e_n))
let vcb = max(v(xdut.c_p) - v(xdut.xcore.b_p), v(xdut.c_n) - v(xdut.xcore.b_n))
let driver_ie = -@q.xdut.xdrv.xqp0.qnpn13g2[ie]
meas tran vce_peak_v max vce from=$&start to=20n
meas tran vcb_peak_v max vcb from=$&start to=20n
meas tran driver_avg avg driver_ie from=$&start to=20n
let output_instance_ma = ios_ma / 20
let driver_instance_ma = 1e3 * driver_avg
print pout_dbm ios_ma output_instance_ma driver_instance_ma
rusage time
.endc
.end
