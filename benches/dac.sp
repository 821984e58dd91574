* dac bench: output pair quiescent current of the core alone at trim codes 0 to 15
.param code=0
.csparam dac_nominal = 5.92m

xcore c_p c_n e_p e_n bret_p bret_n idrv iref sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd 0 core

* SUPPLIES AND LOADS
* Every reading is taken at 1.2 V, whatever the corner's supply, as the trim procedure takes it.
vvdd vdd 0 dc 1.2
vccpa vcc_pa 0 dc 1.2
rcp vcc_pa c_p 1m
rcn vcc_pa c_n 1m
xlep e_p 0 coil l=1n
xlen e_n 0 coil l=1n
rbp bret_p 0 1m
rbn bret_n 0 1m
iref iref 0 dc 50u
vidrv idrv 0 dc 0.9 ; the driver mirror's diode

* CODE
vs3 sel[3] 0 {1.2*(floor(code/8) - 2*floor(code/16))}
vs2 sel[2] 0 {1.2*(floor(code/4) - 2*floor(code/8))}
vs1 sel[1] 0 {1.2*(floor(code/2) - 2*floor(code/4))}
vs0 sel[0] 0 {1.2*(code - 2*floor(code/2))}
vb3 selb[3] 0 {1.2 - 1.2*(floor(code/8) - 2*floor(code/16))}
vb2 selb[2] 0 {1.2 - 1.2*(floor(code/4) - 2*floor(code/8))}
vb1 selb[1] 0 {1.2 - 1.2*(floor(code/2) - 2*floor(code/4))}
vb0 selb[0] 0 {1.2 - 1.2*(code - 2*floor(code/2))}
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
  if (abs($temp - 27) > 0.01)
    echo "Error: dac reading at code $dac_code was not taken at 27 C"
    quit 1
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
.endc
.end
