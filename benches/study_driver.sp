* driver study: the whole chain, split into the shares of its compression
.include ../circuits/diabec.sp
.param code=6 tstep=6n headroom=0 own_reference=1
.csparam step_length = {tstep}
.param amp1=0 amp2=0 amp3=0 amp4=0 amp5=0 amp6=0 amp7=0 amp8=0

* SUPPLIES AND BIAS
* The load coils hang from vload, which a second run raises by 0.4 V to take the driver collectors
* off their knee. Every other block stays on vdd.
vvdd vdd 0 {vdd}
vload vload 0 {vdd + headroom}
vccpa vcc_pa 0 {vcc_pa}
idrv vdd idrv {own_reference ? 0 : 1.08m}
vshunt drv_off 0 0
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
* The core's own driver reference feeds the driver, as in the amplifier. With own_reference=0 an ideal
* 1.08 mA feeds it instead and the core's reference drives a 1 kohm dummy.
rcoreref coreref 0 {own_reference ? 1e12 : 1k}
rlink coreref idrv {own_reference ? 1m : 1e12}

* SOURCE
* 25 ohm a side, as in the drive bench.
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

* CHAIN
* The top level's blocks and coils.
xin in_p in_n b_p b_n ctin 0 input_match
xlinp b_p ctin coil l={l_input}
xlinn ctin b_n coil l={l_input}
xdrv b_p b_n d_p d_n idrv pbias drv_off vdd 0 driver
xldp d_p ctd coil l={l_load}
xldn d_n ctd coil l={l_load}
xis d_p d_n ctd e_p e_n vload 0 interstage
xcore c_p c_n e_p e_n bret_p bret_n coreref iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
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

* SMALL-SIGNAL GAIN
ac lin 1 $&tone $&tone
let ac_gain_db = db(2 * mag(v(out)))
set gain_ac = "$&ac_gain_db"
echo "study ac_gain_db $gain_ac"

* STAIRCASE
* The drive bench's output targets, so that two steps bracket 6 dBm even with 2 dB of compression.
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

* RUNS
* Run 1 is the circuit as built, run 2 the same drive with the load coils 0.4 V higher.
foreach run 1 2
  if $run = 2
    alterparam headroom = 0.4
  end
  reset
  save v(out) v(b_p) v(b_n) v(d_p) v(d_n) v(e_p) v(e_n)
  + @q.xdrv.xqp0.qnpn13g2[ic] @q.xdrv.xqp1.qnpn13g2[ic] @q.xdrv.xqn0.qnpn13g2[ic] @q.xdrv.xqn1.qnpn13g2[ic]
  + @c.xis.xcsp.c1[i] @c.xis.xcsn.c1[i] @c.xis.xcxp.c1[i] @c.xis.xcxn.c1[i]
  let tstop = 8 * step_length
  tran 0.5p $&tstop 0 0.5p

  let omega = 2 * pi * tone
  let c = cos(omega * time)
  let s = sin(omega * time)
  let icp = @q.xdrv.xqp0.qnpn13g2[ic] + @q.xdrv.xqp1.qnpn13g2[ic]
  let icn = @q.xdrv.xqn0.qnpn13g2[ic] + @q.xdrv.xqn1.qnpn13g2[ic]
  let vb = v(b_p) - v(b_n)
  let ic = icp - icn
  let vc = v(d_p) - v(d_n)
  let ve = v(e_p) - v(e_n)
  let ie = @c.xis.xcsp.c1[i] - @c.xis.xcxp.c1[i] - @c.xis.xcsn.c1[i] + @c.xis.xcxn.c1[i]

  * STEPS
  * Fundamentals over the last 24 periods of each step. Each share is its gain against step 1, in dB,
  * and the five shares add up to the chain's compression.
  echo "study run $run step pin_dbm pout_dbm vb_mv ic_ma pcoll_mw pemit_mw vce_min_v ic_dc_ma input_db gm_db collector_db interstage_db output_db"
  set index = 1
  set bracketed = 0
  foreach pin $pins
    let stop = $index * step_length
    let start = stop - 24 / tone
    set t1 = "$&stop"
    set t0 = "$&start"
    let width = stop - start
    let wave = vb * c
    meas tran vb_c integ wave from=$t0 to=$t1
    let wave = vb * s
    meas tran vb_s integ wave from=$t0 to=$t1
    let wave = ic * c
    meas tran ic_c integ wave from=$t0 to=$t1
    let wave = ic * s
    meas tran ic_s integ wave from=$t0 to=$t1
    let wave = vc * c
    meas tran vc_c integ wave from=$t0 to=$t1
    let wave = vc * s
    meas tran vc_s integ wave from=$t0 to=$t1
    let wave = ve * c
    meas tran ve_c integ wave from=$t0 to=$t1
    let wave = ve * s
    meas tran ve_s integ wave from=$t0 to=$t1
    let wave = ie * c
    meas tran ie_c integ wave from=$t0 to=$t1
    let wave = ie * s
    meas tran ie_s integ wave from=$t0 to=$t1
    let wave = v(out) * c
    meas tran vo_c integ wave from=$t0 to=$t1
    let wave = v(out) * s
    meas tran vo_s integ wave from=$t0 to=$t1
    meas tran vmin_p min v(d_p) from=$t0 to=$t1
    meas tran vmin_n min v(d_n) from=$t0 to=$t1
    meas tran step_icdc avg icp from=$t0 to=$t1

    * amplitudes and powers, both sides together
    let k = 2 / width
    let step_vmin = vmin_p
    if vmin_n < vmin_p
      let step_vmin = vmin_n
    end
    let pav = 1e-3 * 10^($pin / 10)
    let vb_a = k * sqrt(vb_c^2 + vb_s^2)
    let ic_a = k * sqrt(ic_c^2 + ic_s^2)
    let pcoll = -k^2 * (vc_c * ic_c + vc_s * ic_s) / 4
    let pemit = k^2 * (ve_c * ie_c + ve_s * ie_s) / 4
    let pout = k^2 * (vo_c^2 + vo_s^2) / 100
    let g_input = 10 * log10(vb_a^2 / pav)
    let g_gm = 20 * log10(ic_a / vb_a)
    let g_collector = 10 * log10(pcoll / ic_a^2)
    let g_interstage = 10 * log10(pemit / pcoll)
    let g_output = 10 * log10(pout / pemit)
    if $index = 1
      let ref_input = g_input
      let ref_gm = g_gm
      let ref_collector = g_collector
      let ref_interstage = g_interstage
      let ref_output = g_output
    end
    let pout_dbm = 10 * log10(pout * 1e3)
    let s_input = ref_input - g_input
    let s_gm = ref_gm - g_gm
    let s_collector = ref_collector - g_collector
    let s_interstage = ref_interstage - g_interstage
    let s_output = ref_output - g_output
    let icdc_ma = 1e3 * step_icdc
    let vb_mv = 1e3 * vb_a
    let ic_ma = 1e3 * ic_a
    let pcoll_mw = 1e3 * pcoll
    let pemit_mw = 1e3 * pemit
    echo "study run $run step $index $pin $&pout_dbm $&vb_mv $&ic_ma $&pcoll_mw $&pemit_mw $&step_vmin $&icdc_ma $&s_input $&s_gm $&s_collector $&s_interstage $&s_output"

    * shares at 6 dBm, between the two steps that bracket it
    if $index > 1
      if (last_pout < 6) & (pout_dbm >= 6)
        let share = (6 - last_pout) / (pout_dbm - last_pout)
        let at_input = last_input + share * (s_input - last_input)
        let at_gm = last_gm + share * (s_gm - last_gm)
        let at_collector = last_collector + share * (s_collector - last_collector)
        let at_interstage = last_interstage + share * (s_interstage - last_interstage)
        let at_output = last_output + share * (s_output - last_output)
        let at_vmin = last_vmin + share * (step_vmin - last_vmin)
        let at_total = at_input + at_gm + at_collector + at_interstage + at_output
        set bracketed = 1
        echo "study run $run at 6 dBm: input_db $&at_input gm_db $&at_gm collector_db $&at_collector interstage_db $&at_interstage output_db $&at_output total_db $&at_total vce_min_v $&at_vmin"
      end
    end
    let last_pout = pout_dbm
    let last_input = s_input
    let last_gm = s_gm
    let last_collector = s_collector
    let last_interstage = s_interstage
    let last_output = s_output
    let last_vmin = step_vmin
    let next = $index + 1
    set index = "$&next"
  end
  if $bracketed = 0
    echo "Error: the staircase of run $run does not bracket 6 dBm output"
    quit 1
  end
end
* OWN REFERENCE
* Quiescent point with the core's reference feeding the driver, which shows its supply dependence.
* It reads the same circuit as the staircase runs unless own_reference=0 was asked for.
alterparam headroom = 0
alterparam own_reference = 1
reset
op
let reference_ma = 1e3 * (v(coreref) - v(idrv)) / 1e-3
let driver_ma = 1e3 * (@q.xdrv.xqp0.qnpn13g2[ic] + @q.xdrv.xqp1.qnpn13g2[ic])
let reference_vsd = v(vdd) - v(idrv)
echo "study own reference: reference_ma $&reference_ma driver_ma_a_side $&driver_ma reference_vsd_v $&reference_vsd"
rusage time
.endc
.end
