* sparam bench: mixed-mode S-parameters of the trimmed amplifier, 1 to 60 GHz
.include dut.inc
.include trim_search.inc

* PORTS
* Two 25 ohm ports make the 50 ohm differential source, whose common mode is 12.5 ohm.
vp1 in_p 0 dc 0 ac 1 portnum 1 z0 25
vp2 in_n 0 dc 0 ac 1 portnum 2 z0 25
vp3 out 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1

* OPERATING POINT
op
let driver_ma = 1e3 * i(vvdd)
let output_stage_ma = -1e3 * i(vccpa)
let driver_vce = v(xdut.d_p)
let driver_vbe = v(xdut.b_p)
print output_stage_ma driver_vce driver_vbe

* STABILITY
sp lin 237 1e9 60e9
let sdd11 = 0.5 * (s_1_1 - s_1_2 - s_2_1 + s_2_2)
let sd3 = (s_1_3 - s_2_3) / sqrt(2)
let s3d = (s_3_1 - s_3_2) / sqrt(2)
let scc11 = 0.5 * (s_1_1 + s_1_2 + s_2_1 + s_2_2)
let sc3 = (s_1_3 + s_2_3) / sqrt(2)
let s3c = (s_3_1 + s_3_2) / sqrt(2)
let ddet = sdd11 * s_3_3 - sd3 * s3d
let cdet = scc11 * s_3_3 - sc3 * s3c
let mu_dd = (1 - mag(sdd11)^2) / (mag(s_3_3 - ddet * conj(sdd11)) + mag(sd3 * s3d))
let mu_cc = (1 - mag(scc11)^2) / (mag(s_3_3 - cdet * conj(scc11)) + mag(sc3 * s3c))
let mu_min = min(vecmin(mu_dd), vecmin(mu_cc))
let mu_dd_min = vecmin(mu_dd)
let mu_cc_min = vecmin(mu_cc)
print mu_dd_min mu_cc_min mu_min

* CURVES
* Written to the run folder for the datasheet plots. Nothing here is printed, so the figures stay as they were.
let sdd11_db = db(sdd11)
let sdd21_db = db(s3d)
let s33_db = db(s_3_3)
let scc11_db = db(scc11)
let scc21_db = db(s3c)
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.txt sdd11_db sdd21_db s33_db scc11_db scc21_db mu_dd mu_cc

* BAND
sp lin 11 24e9 24.25e9
let sdd11 = 0.5 * (s_1_1 - s_1_2 - s_2_1 + s_2_2)
let s3d = (s_3_1 - s_3_2) / sqrt(2)
let s11_db = vecmax(db(sdd11))
let gain_band = db(s3d)
let gain_db = gain_band[5]
print gain_db s11_db
rusage time
.endc
.end
