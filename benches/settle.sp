* settle bench: the bias after power-up, enable pulses, supply steps and dips, trim pin disturbances and code steps, no drive
.include dut.inc
.include trim_search.inc

* EVENTS
* 0  power-up as the top bench does it (supplies from zero in 2 ns, en at 3 ns)
* 1  en low for 5 ns, then high
* 2  en low for 50 ns, then high
* 3  power-up with en tied high and iref fed by the tester's transistor source
* 4  vdd from 1.32 to 1.08 V in 1 ns
* 5  vdd from 1.08 to 1.32 V in 1 ns
* 6  trim[3] at its other level for 2 ns
* 7  trim[3] swept to its other level over 400 ns and back
* 8  vdd dips to 0.7 V for 20 ns with 1 ns edges, en held high
* 9  trim code forced to 7, stepped to 8 (all four pins in 100 ps) and back 150 ns later
.param event=1 window=150n
.param at_event=20n
.param powerup={event == 0 || event == 3}
* A power-up runs 100 ns past the window, so that one still moving at the row's 200 ns reads above it.
.param span={powerup ? window + 100n : window}
.param settling=0
.param supply_from={powerup && settling == 0 ? 0 : 1} supply_ramp={powerup ? 2n : 1n}
.param en_from={event == 0 && settling == 0 ? 0 : 1} en_at=3n
.param low_at={event == 1 || event == 2 ? at_event : 1} low_for={event == 2 ? 50n : 5n}
.param vdd_end={event == 4 ? 1.08 : event == 5 ? 1.32 : vdd}
.param vdd_start={settling ? vdd_end : event == 4 ? 1.32 : event == 5 ? 1.08 : vdd}
.param step_at={event == 4 || event == 5 ? at_event : 1}
.param dip_at={event == 8 ? at_event : 1}
.param flip_at={event == 6 || event == 7 || event == 9 ? at_event : 1}
.param flip_ramp={event == 7 ? 400n : 100p} flip_for={event == 7 ? 100n : event == 9 ? 150n : 2n}
.param flip_bits={event == 9 ? 15 : 8}
.param iref_tester={event == 3}

* Settling is counted from the supply ramp, en returning, the supply step, the end of the dip or the
* end of the trim pulse. For the code step that is the edge back to 7, and the edge to 8 is counted
* from step_time up to return_time.
.param enable_return={low_at + low_for + en_edge} pulse_end={flip_at + 2*flip_ramp + flip_for}
.param dip_end={dip_at + dip_for + 2*step_edge}
.param reference={powerup ? 0 : event == 1 || event == 2 ? enable_return : event == 6 || event == 9 ? pulse_end
+ : event == 8 ? dip_end : at_event}
.csparam event_code = {event}
.csparam supply_final = {vdd_end}
.csparam event_start = {powerup ? 0 : at_event}
.csparam reference_time = {reference}
.csparam step_time = {flip_at + flip_ramp}
.csparam return_time = {flip_at + flip_ramp + flip_for}
.csparam stop_time = {event == 7 ? pulse_end + 100n : reference + span}

* INPUT AND LOAD
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50

* TESTER'S REFERENCE SOURCE
* A cascode mirror of thick-oxide PMOS from a 3.3 V supply that is up before the part. Both lower
* drains sit one VSG below the supply, so the copy holds 50 uA within 0.01% for the pin anywhere from
* 0.3 to 1.5 V. In the other events its current flows into a 0.8 V dump in place of the pin, so
* that the mirror is never left without current: unbiased, its nodes made most of the bench's
* operating points fall through ngspice's Newton and gmin iterations, and some fail.
vtester tester 0 dc 3.3
itester source_n 0 dc 50u
xmsr1 source_g source_g tester tester sg13_hv_pmos w=20u l=2u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
xmsr2 source_n source_n source_g tester sg13_hv_pmos w=20u l=2u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
xmso1 source_m source_g tester tester sg13_hv_pmos w=20u l=2u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
xmso2 source_d source_n source_m tester sg13_hv_pmos w=20u l=2u ng=2 as=4.3p ad=3.8p ps=24.6u pd=20.4u
vsource source_d source_p dc 0
rsourcep source_p iref {iref_tester ? 1 : 1T}
vdump dump 0 dc 0.8
rdump source_p dump {iref_tester ? 1T : 1}

.control
set num_threads=1
set event = "$&event_code"

* CODE STEP
* Forced to 7 whatever the search found, so that the step switches all four bits.
set settled_code = "$trim_code"
if ($event = 9)
  set settled_code = 7
  alterparam code=7
  reset
end

* SETTLED VALUES
* The operating point at the final supplies with en high. For the sweep and the code step, the same
* at the other code as well. In the cold ngspice's own operating point often fails, and its fallback
* starts a transient from the sources' values at time zero, so every source is held at its final
* value from time zero while the operating points are taken. Each one is checked against vdd.
alterparam settling=1
reset
op
let supply_error = abs(v(vdd) - supply_final)
if (supply_error > 0.01)
  echo "Error: the settled operating point is not at the final vdd of $&supply_final V"
  quit 1
end
let iq_op = -i(vccpa)
let driver_op = @q.xdut.xdrv.xqp0.qnpn13g2[ic] + @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ + @q.xdut.xdrv.xqn0.qnpn13g2[ic] + @q.xdut.xdrv.xqn1.qnpn13g2[ic]
let vdd_op = -i(vvdd)
set iq_final = "$&iq_op"
set driver_final = "$&driver_op"
set vdd_final = "$&vdd_op"
echo "settled iq $iq_final driver $driver_final vdd $vdd_final at code $settled_code"
if ($event = 3)
  let source_op = 1e6 * i(vsource)
  let pin_op = v(iref)
  echo "tester source at the pin's $&pin_op V"
  echo "source_ua = $&source_op"
end
set other_code = 8
if ($event = 7)
  let flipped = ($settled_code) + 8 - 16 * floor(($settled_code) / 8)
  set other_code = "$&flipped"
end
if ($event = 7) | ($event = 9)
  alterparam code=$other_code
  reset
  op
  let supply_error = abs(v(vdd) - supply_final)
  if (supply_error > 0.01)
    echo "Error: the operating point at code $other_code is not at the final vdd of $&supply_final V"
    quit 1
  end
  let iq_other_op = -i(vccpa)
  let driver_other_op = @q.xdut.xdrv.xqp0.qnpn13g2[ic] + @q.xdut.xdrv.xqp1.qnpn13g2[ic]
  let driver_other_op = driver_other_op + @q.xdut.xdrv.xqn0.qnpn13g2[ic] + @q.xdut.xdrv.xqn1.qnpn13g2[ic]
  let vdd_other_op = -i(vvdd)
  set iq_other = "$&iq_other_op"
  set driver_other = "$&driver_other_op"
  set vdd_other = "$&vdd_other_op"
  echo "settled iq $iq_other driver $driver_other vdd $vdd_other at code $other_code"
  alterparam code=$settled_code
end
alterparam settling=0
reset

save i(vccpa) i(vvdd) @q.xdut.xdrv.xqp0.qnpn13g2[ic] @q.xdut.xdrv.xqp1.qnpn13g2[ic]
+ @q.xdut.xdrv.xqn0.qnpn13g2[ic] @q.xdut.xdrv.xqn1.qnpn13g2[ic]
* Steps of at most 200 ps: against 50 ps at tt and ff_hot (events 3, 4, 8 and 9) the settling times
* moved by at most 0.2 ns and the peaks by at most 0.2%, in less than half the time.
tran 20p $&stop_time 0 200p
let iq = -i(vccpa)
let vdd_current = -i(vvdd)
let driver_p0 = @q.xdut.xdrv.xqp0.qnpn13g2[ic]
let driver_p1 = @q.xdut.xdrv.xqp1.qnpn13g2[ic]
let driver_n0 = @q.xdut.xdrv.xqn0.qnpn13g2[ic]
let driver_n1 = @q.xdut.xdrv.xqn1.qnpn13g2[ic]
let driver = driver_p0 + driver_p1 + driver_n0 + driver_n1

* FIGURES
* benches/settle_post.tcl reads the settled values and the waveforms.
echo "event $event" > settle_values.txt
echo "event_start $&event_start" >> settle_values.txt
echo "reference_time $&reference_time" >> settle_values.txt
echo "nominal $&trim_nominal" >> settle_values.txt
echo "iq_final $iq_final" >> settle_values.txt
echo "driver_final $driver_final" >> settle_values.txt
echo "vdd_final $vdd_final" >> settle_values.txt
if ($event = 7)
  echo "iq_flipped $iq_other" >> settle_values.txt
end
if ($event = 9)
  echo "step_time $&step_time" >> settle_values.txt
  echo "return_time $&return_time" >> settle_values.txt
  echo "iq_stepped $iq_other" >> settle_values.txt
  echo "driver_stepped $driver_other" >> settle_values.txt
  echo "vdd_stepped $vdd_other" >> settle_values.txt
end
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt iq vdd_current driver_p0 driver_p1 driver_n0 driver_n1

* AGAINST TIME
* Each current over its settled value, at fixed times from the event, for the log.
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
rusage totalcputime
.endc
.end
