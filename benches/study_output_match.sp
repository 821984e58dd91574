output match study, output pair collectors into transformer and 50 ohm

* CORNER
* The extremes are run on copies with these six lines changed.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vcc_pa=1.2

.include circuits/lumped.sp
.include circuits/output_match.sp
.include circuits/diabec.sp

* SUPPLY AND BIAS
* Ideal sources here, so the centre tap is an AC short and only the collector admittance of
* the pair enters the figures.
vsupply vcc_pa 0 {vcc_pa}
vbase base 0 0.9
iemitter_p e_p 0 2.75m
iemitter_n e_n 0 2.75m

* OUTPUT PAIR
xqp1 q_p base e_p 0 npn13G2 Nx=1 ; 0.275 mA each, ten separate instances a side as in the core
xqp2 q_p base e_p 0 npn13G2 Nx=1
xqp3 q_p base e_p 0 npn13G2 Nx=1
xqp4 q_p base e_p 0 npn13G2 Nx=1
xqp5 q_p base e_p 0 npn13G2 Nx=1
xqp6 q_p base e_p 0 npn13G2 Nx=1
xqp7 q_p base e_p 0 npn13G2 Nx=1
xqp8 q_p base e_p 0 npn13G2 Nx=1
xqp9 q_p base e_p 0 npn13G2 Nx=1
xqp10 q_p base e_p 0 npn13G2 Nx=1
xqn1 q_n base e_n 0 npn13G2 Nx=1
xqn2 q_n base e_n 0 npn13G2 Nx=1
xqn3 q_n base e_n 0 npn13G2 Nx=1
xqn4 q_n base e_n 0 npn13G2 Nx=1
xqn5 q_n base e_n 0 npn13G2 Nx=1
xqn6 q_n base e_n 0 npn13G2 Nx=1
xqn7 q_n base e_n 0 npn13G2 Nx=1
xqn8 q_n base e_n 0 npn13G2 Nx=1
xqn9 q_n base e_n 0 npn13G2 Nx=1
xqn10 q_n base e_n 0 npn13G2 Nx=1

* TEST CURRENTS AND SENSES
* The zero-volt sources split the current into the match from the pair's own.
idiff q_n q_p dc 0 ac 1
icommon_p 0 q_p dc 0 ac 0
icommon_n 0 q_n dc 0 ac 0
vsense_p q_p c_p 0
vsense_n q_n c_n 0

* MATCH, TRANSFORMER AND LOAD
xmatch c_p c_n out vcc_pa 0 output_match
xout c_p vcc_pa c_n out 0 transformer l={l_primary}
rload out 0 50

.control
set num_threads=1

* BIAS
op
let collector_v = v(q_p)
let emitter_v = v(e_p)
print collector_v emitter_v

* DIFFERENTIAL AT 24.125 GHZ
ac lin 1 24.125e9 24.125e9
let zdiff = v(q_p) - v(q_n)
let zmatch = (v(c_p) - v(c_n)) / i(vsense_p)
let pload = 0.5 * mag(v(out))^2 / 50
let pmatch_p = real(v(c_p)) * real(i(vsense_p)) + imag(v(c_p)) * imag(i(vsense_p))
let pmatch_n = real(v(c_n)) * real(i(vsense_n)) + imag(v(c_n)) * imag(i(vsense_n))
let zdiff_re_ohm = real(zdiff)
let zdiff_im_ohm = imag(zdiff)
let zmatch_re_ohm = real(zmatch)
let zmatch_im_ohm = imag(zmatch)
let loss_db = real(10 * log10(0.5 * (pmatch_p + pmatch_n) / pload))
print zdiff_re_ohm zdiff_im_ohm zmatch_re_ohm zmatch_im_ohm loss_db

* BAND EDGES
ac lin 3 24e9 24.25e9
let zedge = v(q_p) - v(q_n)
let zdiff_re_24g0_ohm = real(zedge[0])
let zdiff_im_24g0_ohm = imag(zedge[0])
let zdiff_re_24g25_ohm = real(zedge[2])
let zdiff_im_24g25_ohm = imag(zedge[2])
print zdiff_re_24g0_ohm zdiff_im_24g0_ohm zdiff_re_24g25_ohm zdiff_im_24g25_ohm

* COMMON MODE, EACH COLLECTOR WITH BOTH DRIVEN ALIKE
alter idiff acmag=0
alter icommon_p acmag=1
alter icommon_n acmag=1
ac lin 1 24.125e9 24.125e9
let zcm_re_ohm = real(v(q_p))
let zcm_im_ohm = imag(v(q_p))
print zcm_re_ohm zcm_im_ohm
ac lin 60 1e9 60e9
let zcm = mag(v(q_p))
let zcm_1g_ohm = zcm[0]
let zcm_10g_ohm = zcm[9]
let zcm_40g_ohm = zcm[39]
let zcm_60g_ohm = zcm[59]
let zcm_max_ohm = vecmax(zcm)
print zcm_1g_ohm zcm_10g_ohm zcm_40g_ohm zcm_60g_ohm zcm_max_ohm
.endc
.end
