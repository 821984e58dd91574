* DRIVER BLOCK
* The input match and driver from a 25 ohm source a side, loaded at the driver collectors by the
* load coils, the interstage and the pair with its collectors held at vcc_pa. Included after the
* corner's header and netlist. The generated deck sets emf1 to emf6, the source amplitude a side of
* each step, and tstep.
.include ../circuits/diabec.sp
.param code=6 trimming=0 tstep=3n source_ac=0.5 probe_ac=0 probe_phase=180
.param emf1=0 emf2=0 emf3=0 emf4=0 emf5=0 emf6=0
.csparam trim_nominal = 5.92m
.csparam step_length = {tstep}
.csparam emf_1={emf1} emf_2={emf2} emf_3={emf3} emf_4={emf4} emf_5={emf5} emf_6={emf6}

* SUPPLIES AND BIAS
vvdd vdd 0 dc {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 dc {trimming ? 1.2 : vcc_pa}
iref 0 iref dc 50u
.param level={trimming ? 1.2 : vdd}
vs3 sel[3] 0 {level*(floor(code/8) - 2*floor(code/16))}
vs2 sel[2] 0 {level*(floor(code/4) - 2*floor(code/8))}
vs1 sel[1] 0 {level*(floor(code/2) - 2*floor(code/4))}
vs0 sel[0] 0 {level*(code - 2*floor(code/2))}
vb3 selb[3] 0 {level*(1 - floor(code/8) + 2*floor(code/16))}
vb2 selb[2] 0 {level*(1 - floor(code/4) + 2*floor(code/8))}
vb1 selb[1] 0 {level*(1 - floor(code/2) + 2*floor(code/4))}
vb0 selb[0] 0 {level*(1 - code + 2*floor(code/2))}
vshunt shunt 0 0
vdrv_off drv_off 0 0

* SOURCE
.param f0=24.125e9
vacp sp spb dc 0 ac {source_ac}
vacn sn snb dc 0 ac {source_ac} 180
bsp spb 0 v=(time < tstep ? emf1 : time < 2*tstep ? emf2 : time < 3*tstep ? emf3 :
+ time < 4*tstep ? emf4 : time < 5*tstep ? emf5 : emf6) * sin(2*pi*f0*time)
bsn snb 0 v=-(time < tstep ? emf1 : time < 2*tstep ? emf2 : time < 3*tstep ? emf3 :
+ time < 4*tstep ? emf4 : time < 5*tstep ? emf5 : emf6) * sin(2*pi*f0*time)
rsp sp in_p 25
rsn sn in_n 25

* DRIVER
xin in_p in_n b_p b_n ctin 0 input_match
xlinp b_p ctin coil l={l_input}
xlinn ctin b_n coil l={l_input}
xdrv b_p b_n dc_p dc_n idrv pbias drv_off vdd 0 driver
vmp dc_p d_p 0
vmn dc_n d_n 0
iprobep 0 d_p dc 0 ac {probe_ac}
iproben 0 d_n dc 0 ac {probe_ac} {probe_phase}

* LOAD
* Everything that the driver sees in the amplifier, with the output match and transformer left out
* so that the collectors sit at vcc_pa.
xldp d_p ctd coil l={l_load}
xldn d_n ctd coil l={l_load}
xis d_p d_n ctd e_p e_n vdd 0 interstage
xcore vcc_pa vcc_pa e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd 0 core
xlep e_p 0 coil l={l_emitter}
xlen e_n 0 coil l={l_emitter}
xlbp bret_p 0 loop l={l_loop}
xlbn bret_n 0 loop l={l_loop}

.control
set num_threads=1

* OUTPUT ADMITTANCE
* With the source off, probe currents at the port show the driver's own admittance, which becomes the
* output-stage block's stand-in for the driver: differential at 24.125 GHz, and common mode at
* 48.25 GHz, where the pair's even harmonics and its base-loop mode meet it.
alterparam source_ac=0
alterparam probe_ac=1
reset
ac lin 1 24.125e9 24.125e9
let admittance = -((i(vmp) - i(vmn)) / 2) / ((v(d_p) - v(d_n)) / 2)
let conductance = real(admittance)
let susceptance = imag(admittance)
set output_conductance = "$&conductance"
set output_susceptance = "$&susceptance"
alterparam probe_phase=0
reset
ac lin 1 48.25e9 48.25e9
let admittance = -((i(vmp) + i(vmn)) / 2) / ((v(d_p) + v(d_n)) / 2)
let conductance = real(admittance)
let susceptance = imag(admittance)
set common_conductance = "$&conductance"
set common_susceptance = "$&susceptance"

* SMALL SIGNAL
* Norton current a side for 1 V of source amplitude a side. The AC source gives 0.5 V a side.
alterparam source_ac=0.5
alterparam probe_ac=0
alterparam probe_phase=180
reset
ac lin 1 24.125e9 24.125e9
let current = (i(vmp) - i(vmn)) / 2
let voltage = (v(d_p) - v(d_n)) / 2
let norton = current + voltage * (($output_conductance) + j($output_susceptance))
let transconductance = mag(norton) / 0.5
echo "transconductance $&transconductance" > driver.txt
echo "conductance $output_conductance" >> driver.txt
echo "susceptance $output_susceptance" >> driver.txt
echo "common_conductance $common_conductance" >> driver.txt
echo "common_susceptance $common_susceptance" >> driver.txt

* STAIRCASE
* Cosine and sine parts of half the differential port current and voltage over the last 24 periods.
if (emf_1 > 0)
  save v(d_p) v(d_n) i(vmp) i(vmn)
  let tstop = 6 * step_length
  tran 1p $&tstop 0 1p
  let omega = 2 * pi * 24.125e9
  let current = (i(vmp) - i(vmn)) / 2
  let voltage = (v(d_p) - v(d_n)) / 2
  let current_c = current * cos(omega * time)
  let current_s = current * sin(omega * time)
  let voltage_c = voltage * cos(omega * time)
  let voltage_s = voltage * sin(omega * time)
  echo "step emf_v current_cos current_sin voltage_cos voltage_sin" >> driver.txt
  foreach index 1 2 3 4 5 6
    let stop = $index * step_length
    let start = stop - 24 / 24.125e9
    set t1 = "$&stop"
    set t0 = "$&start"
    meas tran ic integ current_c from=$t0 to=$t1
    meas tran is integ current_s from=$t0 to=$t1
    meas tran vc integ voltage_c from=$t0 to=$t1
    meas tran vs integ voltage_s from=$t0 to=$t1
    let scale = 2 / (stop - start)
    let ic = scale * ic
    let is = scale * is
    let vc = scale * vc
    let vs = scale * vs
    let emf = emf_$index
    echo "$index $&emf $&ic $&is $&vc $&vs" >> driver.txt
  end
end
rusage time
.endc
