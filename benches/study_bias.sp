* Bias study: core and bias_ctrl, trim sweep, corner drift, start-up

* CORNER
* Another corner is run by editing these six lines (mos_ss hbt_wcs res_wcs cap_wcs, mos_ff hbt_bcs res_bcs cap_bcs).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcc_pa=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/core.sp
.include ../circuits/bias_ctrl.sp

.csparam nominal=5.92m
.param trimming=1 code=6 startup=0 enable_at=20n
.param supply={trimming ? 1.2 : vdd} collector={trimming ? 1.2 : vcc_pa}
.param t0={code-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)-2*floor(code/8)} t3={floor(code/8)}

* SUPPLIES AND REFERENCE
vvdd vdd 0 {supply}
vvcc vcc_pa 0 {collector}
iiref iref 0 50u

* CONTROL PINS
ven en_source 0 pwl(0 {startup ? 0 : supply} {enable_at} {startup ? 0 : supply} {enable_at+100p} {supply})
ren en_source en 50
vtrim0 trim0_source 0 {t0*supply}
vtrim1 trim1_source 0 {t1*supply}
vtrim2 trim2_source 0 {t2*supply}
vtrim3 trim3_source 0 {t3*supply}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* BLOCKS
xctrl en trim3 trim2 trim1 trim0 sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 shunt drv_off vdd 0 bias_ctrl
xcore c_p c_n e_p e_n 0 0 idrv iref pbias sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 shunt vdd 0 core

* OUTPUT STAGE LOADS
* Emitter coils by their DC resistance only, with the coil's temperature coefficient.
rcoil_p e_p 0 1.0 tc1=3.9e-3
rcoil_n e_n 0 1.0 tc1=3.9e-3
rwinding_p vcc_pa c_p 0.5
rwinding_n vcc_pa c_n 0.5

* DRIVER STAND-IN
xqdrv idrv idrv 0 0 npn13G2 Nx=1
xmdrv_off idrv drv_off 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.4u pd=12.4u

.options method=gear reltol=1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
let iq_code = vector(16)*0

* TRIM SWEEP AT 27 C AND 1.2 V
set best = 0
set best_error = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trimming = 1
  alterparam code = $c
  reset
  option temp=27
  op
  let iq = -i(vvcc)
  let iq_code[$c] = iq
  let error = abs(iq/nominal - 1)
  let iq_ma = iq*1e3
  echo "iq_ma_code$c = $&iq_ma"
  if error < $best_error
    set best_error = "$&error"
    set best = $c
  end
end
let steps = iq_code[1,15] - iq_code[0,14]
let step_max_pct = vecmax(steps)/nominal*100
let step_min_pct = vecmin(steps)/nominal*100
let range_low_pct = (1 - iq_code[0]/nominal)*100
let range_high_pct = (iq_code[15]/nominal - 1)*100
let trim_iq = iq_code[$best]
set trim_iq = "$&trim_iq"
let trim_residual_pct = (trim_iq/nominal - 1)*100
echo "nominal_code = $best"
echo "trim_residual_pct = $&trim_residual_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "range_low_margin_pct = $&range_low_pct"
echo "range_high_margin_pct = $&range_high_pct"

* CORNER AT THE NOMINAL CODE
alterparam trimming = 0
alterparam code = $best
reset
op
let iq = -i(vvcc)
let iq_ma = iq*1e3
let iq_error_pct = (iq/nominal - 1)*100
let drift_pct = (iq/$trim_iq - 1)*100
let supply_ma = -(i(vvdd) + i(vvcc))*1e3
let idrv_ua = @n.xcore.xmd.nsg13_lv_pmos[ids]*1e6
let replica_v = v(xcore.rep)
let gate_v = v(iref)
let corner_temp = @n.xcore.xmf.nsg13_lv_pmos[tk] - 273.15
let corner_vdd = v(vdd)
let half_vdd = corner_vdd/2
set half_vdd = "$&half_vdd"
set iq_corner = "$&iq"
let corner_vcc = v(vcc_pa)
echo "corner_temp_c = $&corner_temp"
echo "corner_vdd_v = $&corner_vdd"
echo "corner_vcc_pa_v = $&corner_vcc"
echo "iq_ma = $&iq_ma"
echo "iq_error_pct = $&iq_error_pct"
echo "drift_pct = $&drift_pct"
echo "supply_ma = $&supply_ma"
echo "idrv_ua = $&idrv_ua"
echo "replica_v = $&replica_v"
echo "gate_line_v = $&gate_v"

* DAC HEADROOM AT CODE 15
alterparam code = 15
reset
op
let dac_vsd = v(vdd) - v(xcore.rep)
let vdsat_fixed = @n.xcore.xmf.nsg13_lv_pmos[vdss]
let vdsat_msb = @n.xcore.xmb3.nsg13_lv_pmos[vdss]
let dac_vdsat = (vdsat_fixed gt vdsat_msb)*vdsat_fixed + (vdsat_fixed le vdsat_msb)*vdsat_msb
let dac_margin = dac_vsd - dac_vdsat
let dac_gds_per_a = @n.xcore.xmf.nsg13_lv_pmos[gds]/@n.xcore.xmf.nsg13_lv_pmos[ids]
let iq15_ma = -i(vvcc)*1e3
echo "code15_iq_ma = $&iq15_ma"
echo "dac_vsd_v = $&dac_vsd"
echo "dac_vdsat_v = $&dac_vdsat"
echo "dac_margin_v = $&dac_margin"
echo "dac_gds_over_id = $&dac_gds_per_a"

* START-UP
alterparam code = $best
alterparam startup = 1
reset
save i(vvcc) i(vvdd) v(en) v(xcore.rep)
tran 20p 600n
let iq_wave = -i(vvcc)
meas tran iq_final avg iq_wave from=550n to=600n
meas tran enable_time when v(en)=$half_vdd rise=1
meas tran icc_off avg i(vvcc) from=5n to=19n
meas tran idd_off avg i(vvdd) from=5n to=19n
meas tran replica_off_v avg v(xcore.rep) from=5n to=19n
let outside = abs(iq_wave - iq_final) gt 0.05*iq_final
let settle_ns = (vecmax(time*outside) - enable_time)*1e9
let final_vs_op_pct = (iq_final/$iq_corner - 1)*100
let disabled_ma = -(icc_off + idd_off)*1e3
let disabled_vcc_ua = -icc_off*1e6
echo "settle_ns = $&settle_ns"
echo "final_vs_op_pct = $&final_vs_op_pct"
echo "disabled_supply_ma = $&disabled_ma"
echo "disabled_vcc_pa_ua = $&disabled_vcc_ua"
echo "disabled_replica_v = $&replica_off_v"
.endc

.end
