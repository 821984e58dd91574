* dac bench: output pair quiescent current of the core alone at trim codes 0 to 15
.param code=0 trimming=1
.csparam dac_nominal = 5.92m

xcore c_p c_n e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd 0 core

* SUPPLIES AND LOADS
* The code readings are taken at 27 C and 1.2 V, whatever the corner, as the trim procedure takes them.
vvdd vdd 0 dc {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 dc {trimming ? 1.2 : vcc_pa}
rcp vcc_pa c_p 1m
rcn vcc_pa c_n 1m
xlep e_p 0 coil l=1n
xlen e_n 0 coil l=1n
rbp bret_p 0 1m
rbn bret_n 0 1m
iref 0 iref dc 50u
vidrv idrv 0 dc 0.4 ; the driver mirror's collector, which its follower holds near 0.4 V

* CODE
.param level={trimming ? 1.2 : vdd}
vs3 sel[3] 0 {level*(floor(code/8) - 2*floor(code/16))}
vs2 sel[2] 0 {level*(floor(code/4) - 2*floor(code/8))}
vs1 sel[1] 0 {level*(floor(code/2) - 2*floor(code/4))}
vs0 sel[0] 0 {level*(code - 2*floor(code/2))}
vb3 selb[3] 0 {level - level*(floor(code/8) - 2*floor(code/16))}
vb2 selb[2] 0 {level - level*(floor(code/4) - 2*floor(code/8))}
vb1 selb[1] 0 {level - level*(floor(code/2) - 2*floor(code/4))}
vb0 selb[0] 0 {level - level*(code - 2*floor(code/2))}
vshunt shunt 0 dc 0

.control
set num_threads=1
set dac_nom = "$&dac_nominal"
set dac_step_max = 0
set dac_code = 0
while $dac_code < 16

  * reading at 27 C
  alterparam code=$dac_code
  reset
  option temp=27
  destroy all
  op
  strcmp dac_flag "$curplot" const
  if ($dac_flag = 0)
    echo "Error: dac reading at code $dac_code failed"
    quit 1
  end
  let dac_i = -i(vccpa)
  let dac_vdd = v(vdd)
  echo "dac reading code $dac_code temp $temp vdd $&dac_vdd current $&dac_i"
  let dac_vcc = v(vcc_pa)
  if (abs($temp - 27) > 0.01) | (abs(dac_vdd - 1.2) > 1e-3) | (abs(dac_vcc - 1.2) > 1e-3)
    echo "Error: dac reading at code $dac_code was not taken at 27 C with vdd and vcc_pa at 1.2 V"
    quit 1
  end

  * nearest to nominal, kept as the trimmed code
  let dac_error = abs(dac_i - ($dac_nom))
  if ($dac_code = 0)
    set dac_best = "$&dac_error"
    set dac_trimmed = 0
    set dac_trimmed_i = "$&dac_i"
  end
  if (dac_error < $dac_best)
    set dac_best = "$&dac_error"
    set dac_trimmed = "$dac_code"
    set dac_trimmed_i = "$&dac_i"
  end

  * step from the code below
  if ($dac_code > 0)
    let dac_step = 100 * abs(dac_i - ($dac_last)) / ($dac_nom)
    if (dac_step > $dac_step_max)
      set dac_step_max = "$&dac_step"
    end
  end
  set dac_last = "$&dac_i"
  let dac_next = $dac_code + 1
  set dac_code = "$&dac_next"
end
echo "step_max_pct = $dac_step_max"

* DRIFT AT THE CORNER
* The trimmed code read again at the corner's own temperature and supplies.
alterparam code=$dac_trimmed
alterparam trimming=0
reset
destroy all
op
strcmp dac_flag "$curplot" const
if ($dac_flag = 0)
  echo "Error: dac reading at the corner failed"
  quit 1
end
let dac_drift = 100 * (-i(vccpa) - ($dac_trimmed_i)) / ($dac_nom)
echo "dac corner reading code $dac_trimmed temp $temp"
echo "drift_pct = $&dac_drift"
.endc
.end
