* trim search on a resistor ladder, vdd not switched for trimming, must stop with an error

.option seed=7
.temp 125
.param vdd=1.08 vcc_pa=1.08
.csparam trim_nominal = 5.5m

.include trim_ladder_cells.sp
.param code=6 trimming=0
vdd vdd 0 {vdd}
vccpa vcc_pa 0 {trimming ? 1.2 : vcc_pa}
xladder vdd vcc_pa 0 trim_ladder code={code} ratio=1.1

.include ../../benches/trim_search.inc

.control
echo "trim_search_failures = 1"
.endc
.end
