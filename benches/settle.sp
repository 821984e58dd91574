* settle bench: the bias after power-up, enable pulses, supply steps and trim pin disturbances, no drive
.include dut.inc
.include trim_search.inc

* EVENTS
* 0  power-up as the top bench does it (supplies from zero in 2 ns, en at 3 ns)
* 1  en low for 5 ns, then high
* 2  en low for 50 ns, then high
* 3  power-up with en tied high and iref drawn by the transistor sink
* 4  vdd from 1.32 to 1.08 V in 1 ns
* 5  vdd from 1.08 to 1.32 V in 1 ns
* 6  trim[3] at its other level for 2 ns
* 7  trim[3] swept to its other level over 400 ns and back
.param event=1 window=300n
.param span={window}
.param at_event=20n
.param powerup={event == 0 || event == 3}
.param supply_from={powerup ? 0 : 1} supply_ramp={powerup ? 2n : 1n}
.param en_from={event == 0 ? 0 : 1} en_at=3n
.param low_at={event == 1 || event == 2 ? at_event : 1} low_for={event == 2 ? 50n : 5n}
.param vdd_start={event == 4 ? 1.32 : event == 5 ? 1.08 : vdd}
.param vdd_end={event == 4 ? 1.08 : event == 5 ? 1.32 : vdd}
.param step_at={event == 4 || event == 5 ? at_event : 1}
.param flip_at={event == 6 || event == 7 ? at_event : 1}
.param flip_ramp={event == 7 ? 400n : 100p} flip_for={event == 7 ? 100n : 2n}
.param iref_sink={event == 3}

* Settling is counted from the supply ramp, en returning, the supply step or the end of the trim pulse.
.param enable_return={low_at + low_for + en_edge} pulse_end={flip_at + 2*flip_ramp + flip_for}
.param reference={powerup ? 0 : event == 1 || event == 2 ? enable_return : event == 6 ? pulse_end : at_event}
.csparam event_code = {event}
.csparam reference_time = {reference}
.csparam stop_time = {event == 7 ? pulse_end + 100n : reference + span}

* INPUT AND LOAD
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50

* TESTER'S REFERENCE SINK
* An NMOS mirror of the bench's own, from a supply that is up before the part.
vtester tester 0 dc 1.2
itester tester sink_g dc {50u*iref_sink}
xmsg sink_g sink_g 0 0 sg13_lv_nmos w=20u l=2u ng=2 as=4.3p ad=4.3p ps=24.6u pd=24.6u
xmso iref sink_g 0 0 sg13_lv_nmos w=20u l=2u ng=2 as=4.3p ad=4.3p ps=24.6u pd=24.6u

.control
set num_threads=1
set event = "$&event_code"

* SETTLED VALUES
* The operating point at the final supplies with en high. For the sweep, the same at both codes
* of trim[3].
op
let iq_op = -i(vccpa)
let driver_op = @q.xdut.xdrv.xqp0.qnpn13g2[ic] + @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ + @q.xdut.xdrv.xqn0.qnpn13g2[ic] + @q.xdut.xdrv.xqn1.qnpn13g2[ic]
let vdd_op = -i(vvdd)
set iq_final = "$&iq_op"
set driver_final = "$&driver_op"
set vdd_final = "$&vdd_op"
echo "settled iq $iq_final driver $driver_final vdd $vdd_final at code $trim_code"
if ($event = 7)
  let flipped = ($trim_code) + 8 - 16 * floor(($trim_code) / 8)
  set flipped_code = "$&flipped"
  alterparam code=$flipped_code
  reset
  op
  let iq_flip_op = -i(vccpa)
  set iq_flipped = "$&iq_flip_op"
  echo "settled iq $iq_flipped at code $flipped_code"
  alterparam code=$trim_code
  reset
end

save i(vccpa) i(vvdd) @q.xdut.xdrv.xqp0.qnpn13g2[ic] @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ @q.xdut.xdrv.xqn0.qnpn13g2[ic] @q.xdut.xdrv.xqn1.qnpn13g2[ic]
tran 20p $&stop_time 0 50p
let iq = -i(vccpa)
let vdd_current = -i(vvdd)
let driver = @q.xdut.xdrv.xqp0.qnpn13g2[ic] + @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ + @q.xdut.xdrv.xqn0.qnpn13g2[ic] + @q.xdut.xdrv.xqn1.qnpn13g2[ic]

* FIGURES
* benches/settle_post.tcl reads the settled values and the waveforms.
echo "event $event" > settle_values.txt
echo "reference_time $&reference_time" >> settle_values.txt
echo "nominal $&trim_nominal" >> settle_values.txt
echo "iq_final $iq_final" >> settle_values.txt
echo "driver_final $driver_final" >> settle_values.txt
if ($event = 7)
  echo "iq_flipped $iq_flipped" >> settle_values.txt
end
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt iq driver

* AGAINST TIME
* Each current over its settled value, at fixed times from the event, for the log.
let iq_error = 100 * (iq - $iq_final) / $iq_final
let driver_error = 100 * (driver - $driver_final) / $driver_final
let iq_worst_pct = vecmax(iq_error)
let iq_least_pct = vecmin(iq_error)
let driver_worst_pct = vecmax(driver_error)
let driver_least_pct = vecmin(driver_error)
print iq_worst_pct iq_least_pct driver_worst_pct driver_least_pct
let vdd_ratio = vdd_current / $vdd_final
let iq_ratio = iq / $iq_final
let driver_ratio = driver / $driver_final
foreach after 20 50 100 200 500 1000
  let sample_time = reference_time + ($after) * 1e-9
  if (sample_time <= stop_time)
    meas tran vdd_at find vdd_ratio at=$&sample_time
    meas tran iq_at find iq_ratio at=$&sample_time
    meas tran driver_at find driver_ratio at=$&sample_time
    echo "after $after ns: vdd $&vdd_at vcc_pa $&iq_at driver $&driver_at of settled"
  end
end
rusage time
.endc
.end
