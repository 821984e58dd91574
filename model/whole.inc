* WHOLE AMPLIFIER
* The drive bench's circuit and source with a shorter staircase of four steps. Their output targets
* lie 1.5 to 2 dB beyond 0, 3 and 6 dBm, so that much compression or expansion still brackets them.
* Included after the corner's header and netlist, with tstep from the generated deck.
.include ../benches/dut.inc
.param tstep=4n
.param amp1=0 amp2=0 amp3=0 amp4=0
.csparam step_length = {tstep}

* SOURCE
.param f0=24.125e9
vacp sp spb dc 0 ac 0.5
vacn sn snb dc 0 ac 0.5 180
bsp spb 0 v=(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : amp4) * sin(2*pi*f0*time)
bsn snb 0 v=-(time < tstep ? amp1 : time < 2*tstep ? amp2 : time < 3*tstep ? amp3 : amp4) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25

* LOAD
rload out 0 50

.control
set num_threads=1

* SMALL-SIGNAL GAIN
ac lin 1 24.125e9 24.125e9
let ac_gain_db = db(2 * mag(v(out)))
set gain_ac = "$&ac_gain_db"
echo "ac_gain_db $gain_ac" > whole.txt

* STAIRCASE
set targets = ( -1.5 1.5 4.5 8 )
set index = 1
foreach target $targets
  let emf = 0.5 * sqrt(10^((($target) - ($gain_ac)) / 10) * 1e-3 * 400)
  alterparam amp$index = $&emf
  let next = $index + 1
  set index = "$&next"
end
reset

save v(out) i(vccpa)
let tstop = 4 * step_length
tran 1p $&tstop 0 1p
let omega = 2 * pi * 24.125e9
let vcos = v(out) * cos(omega * time)
let vsin = v(out) * sin(omega * time)
let ios = -i(vccpa)

* STEPS
* Source amplitude a side, output amplitude and vcc_pa current over the last 24 periods of each step.
echo "step emf_v output_v current_a" >> whole.txt
set index = 1
foreach target $targets
  let stop = $index * step_length
  let start = stop - 24 / 24.125e9
  set t1 = "$&stop"
  set t0 = "$&start"
  meas tran step_cos integ vcos from=$t0 to=$t1
  meas tran step_sin integ vsin from=$t0 to=$t1
  meas tran step_ios avg ios from=$t0 to=$t1
  let amplitude = 2 * sqrt(step_cos^2 + step_sin^2) / (stop - start)
  let emf = 0.5 * sqrt(10^((($target) - ($gain_ac)) / 10) * 1e-3 * 400)
  echo "$index $&emf $&amplitude $&step_ios" >> whole.txt
  let next = $index + 1
  set index = "$&next"
end
rusage time
.endc
