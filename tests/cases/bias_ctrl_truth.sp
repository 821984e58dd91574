* bias_ctrl truth table at transistor level, all 32 input combinations

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/bias_ctrl.sp

.param supply=1.2 period=10n edge=100p
.csparam supply={supply} period={period}

* STIMULUS
* Step i applies en = bit 0 of i and trim = i/2, so en toggles on every step.
vvdd vdd 0 {supply}
ven en_source 0 pulse(0 {supply} {period} {edge} {edge} {period-edge} {2*period})
vtrim0 trim0_source 0 pulse(0 {supply} {2*period} {edge} {edge} {2*period-edge} {4*period})
vtrim1 trim1_source 0 pulse(0 {supply} {4*period} {edge} {edge} {4*period-edge} {8*period})
vtrim2 trim2_source 0 pulse(0 {supply} {8*period} {edge} {edge} {8*period-edge} {16*period})
vtrim3 trim3_source 0 pulse(0 {supply} {16*period} {edge} {edge} {16*period-edge} {32*period})
ren en_source en 100
rtrim0 trim0_source trim0 100
rtrim1 trim1_source trim1 100
rtrim2 trim2_source trim2 100
rtrim3 trim3_source trim3 100

xdut en trim3 trim2 trim1 trim0 sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 shunt drv_off vdd 0 bias_ctrl

* LOADS
* Gate loads of the core and the driver shunt.
xcl0 sel0 0 cparasitic c=10f
xcl1 sel1 0 cparasitic c=10f
xcl2 sel2 0 cparasitic c=10f
xcl3 sel3 0 cparasitic c=20f
xclb0 selb0 0 cparasitic c=5f
xclb1 selb1 0 cparasitic c=5f
xclb2 selb2 0 cparasitic c=10f
xclb3 selb3 0 cparasitic c=20f
xclsh shunt 0 cparasitic c=60f
xcldrv drv_off 0 cparasitic c=30f

.options method=gear reltol=1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 20p 320n
linearize v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(sel0) v(sel1) v(sel2) v(sel3) v(selb0) v(selb1) v(selb2) v(selb3) v(shunt) v(drv_off)

* The samples are taken by index, so anything but the 20 ps grid of 16001 points counts as one failure.
let grid_errors = abs(length(time) - 16001) gt 0

* SAMPLES
* Each net is read 1 ns before the end of its step. A net that is missing keeps the mid-rail start value, which fails both ways.
let mid = 0.5*supply
let en_s = vector(32)*0 + mid
let trim0_s = vector(32)*0 + mid
let trim1_s = vector(32)*0 + mid
let trim2_s = vector(32)*0 + mid
let trim3_s = vector(32)*0 + mid
let sel0_s = vector(32)*0 + mid
let sel1_s = vector(32)*0 + mid
let sel2_s = vector(32)*0 + mid
let sel3_s = vector(32)*0 + mid
let selb0_s = vector(32)*0 + mid
let selb1_s = vector(32)*0 + mid
let selb2_s = vector(32)*0 + mid
let selb3_s = vector(32)*0 + mid
let shunt_s = vector(32)*0 + mid
let drv_off_s = vector(32)*0 + mid
let step = 0
while step < 32
  let sample = floor(((step + 1)*period - 1n)/20p + 0.5)
  set sample = "$&sample"
  set step = "$&step"
  let en_s[$step] = v(en)[$sample]
  let trim0_s[$step] = v(trim0)[$sample]
  let trim1_s[$step] = v(trim1)[$sample]
  let trim2_s[$step] = v(trim2)[$sample]
  let trim3_s[$step] = v(trim3)[$sample]
  let sel0_s[$step] = v(sel0)[$sample]
  let sel1_s[$step] = v(sel1)[$sample]
  let sel2_s[$step] = v(sel2)[$sample]
  let sel3_s[$step] = v(sel3)[$sample]
  let selb0_s[$step] = v(selb0)[$sample]
  let selb1_s[$step] = v(selb1)[$sample]
  let selb2_s[$step] = v(selb2)[$sample]
  let selb3_s[$step] = v(selb3)[$sample]
  let shunt_s[$step] = v(shunt)[$sample]
  let drv_off_s[$step] = v(drv_off)[$sample]
  let step = step + 1
end

* EXPECTED LEVELS
let index = vector(32)
let en_x = index - 2*floor(index/2)
let trim0_x = floor(index/2) - 2*floor(index/4)
let trim1_x = floor(index/4) - 2*floor(index/8)
let trim2_x = floor(index/8) - 2*floor(index/16)
let trim3_x = floor(index/16)
let sel0_x = trim0_x
let sel1_x = trim1_x
let sel2_x = trim2_x
let sel3_x = trim3_x
let off_x = 1 - en_x

* CHECKS
* A high output must be above 90% of vdd and a low one below 10%.
let high = 0.9*supply
let low = 0.1*supply
let stimulus_errors = 0
let stimulus_errors = stimulus_errors + mean((en_x gt 0.5)*(en_s lt high) + (en_x lt 0.5)*(en_s gt low))*32
let stimulus_errors = stimulus_errors + mean((trim0_x gt 0.5)*(trim0_s lt high) + (trim0_x lt 0.5)*(trim0_s gt low))*32
let stimulus_errors = stimulus_errors + mean((trim1_x gt 0.5)*(trim1_s lt high) + (trim1_x lt 0.5)*(trim1_s gt low))*32
let stimulus_errors = stimulus_errors + mean((trim2_x gt 0.5)*(trim2_s lt high) + (trim2_x lt 0.5)*(trim2_s gt low))*32
let stimulus_errors = stimulus_errors + mean((trim3_x gt 0.5)*(trim3_s lt high) + (trim3_x lt 0.5)*(trim3_s gt low))*32

let sel0_f = mean((sel0_x gt 0.5)*(sel0_s lt high) + (sel0_x lt 0.5)*(sel0_s gt low))*32
let sel1_f = mean((sel1_x gt 0.5)*(sel1_s lt high) + (sel1_x lt 0.5)*(sel1_s gt low))*32
let sel2_f = mean((sel2_x gt 0.5)*(sel2_s lt high) + (sel2_x lt 0.5)*(sel2_s gt low))*32
let sel3_f = mean((sel3_x gt 0.5)*(sel3_s lt high) + (sel3_x lt 0.5)*(sel3_s gt low))*32
let selb0_f = mean((sel0_x lt 0.5)*(selb0_s lt high) + (sel0_x gt 0.5)*(selb0_s gt low))*32
let selb1_f = mean((sel1_x lt 0.5)*(selb1_s lt high) + (sel1_x gt 0.5)*(selb1_s gt low))*32
let selb2_f = mean((sel2_x lt 0.5)*(selb2_s lt high) + (sel2_x gt 0.5)*(selb2_s gt low))*32
let selb3_f = mean((sel3_x lt 0.5)*(selb3_s lt high) + (sel3_x gt 0.5)*(selb3_s gt low))*32
let shunt_f = mean((off_x gt 0.5)*(shunt_s lt high) + (off_x lt 0.5)*(shunt_s gt low))*32
let drv_off_f = mean((off_x gt 0.5)*(drv_off_s lt high) + (off_x lt 0.5)*(drv_off_s gt low))*32

echo "wrong_grid = $&grid_errors"
echo "wrong_stimulus = $&stimulus_errors"
echo "wrong_sel0 = $&sel0_f"
echo "wrong_sel1 = $&sel1_f"
echo "wrong_sel2 = $&sel2_f"
echo "wrong_sel3 = $&sel3_f"
echo "wrong_selb0 = $&selb0_f"
echo "wrong_selb1 = $&selb1_f"
echo "wrong_selb2 = $&selb2_f"
echo "wrong_selb3 = $&selb3_f"
echo "wrong_shunt = $&shunt_f"
echo "wrong_drv_off = $&drv_off_f"
let failures = grid_errors + stimulus_errors + sel0_f + sel1_f + sel2_f + sel3_f + selb0_f + selb1_f + selb2_f + selb3_f + shunt_f + drv_off_f
echo "bias_ctrl_failures = $&failures"
.endc

.end
