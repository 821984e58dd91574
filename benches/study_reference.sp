* reference study: the core alone at code 6 against vdd, pin voltage, driver reference and output-stage current
xcore c_p c_n e_p e_n bret_p bret_n idrv iref pbias sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0]
+ shunt vdd 0 core

* SUPPLIES AND LOADS
vvdd vdd 0 dc {vdd}
vccpa vcc_pa 0 dc {vcc_pa}
rcp vcc_pa c_p 1m
rcn vcc_pa c_n 1m
xlep e_p 0 coil l=1n
xlen e_n 0 coil l=1n
rbp bret_p 0 1m
rbn bret_n 0 1m
iref 0 iref dc 50u
vidrv idrv 0 dc 0.4 ; the driver mirror's collector, which its follower holds near 0.4 V

* CODE 6
* The selects follow vdd, as bias_ctrl drives them from it.
rs3 sel[3] 0 1
rs2 sel[2] vdd 1
rs1 sel[1] vdd 1
rs0 sel[0] 0 1
rb3 selb[3] vdd 1
rb2 selb[2] 0 1
rb1 selb[1] 0 1
rb0 selb[0] vdd 1
rshunt shunt 0 1

.control
set num_threads=1
dc vvdd 1.08 1.32 0.04
let iq = -i(vccpa)
let reference = -i(vidrv)
let last = length(iq) - 1
let pin_shift_mv = 1000 * (v(iref)[last] - v(iref)[0])
let iq_change_pct = 100 * (iq[last] / iq[0] - 1)
let driver_reference_change_pct = 100 * (reference[last] / reference[0] - 1)
let pin_v = v(iref)[0]
print pin_v pin_shift_mv iq_change_pct driver_reference_change_pct
.endc
.end
