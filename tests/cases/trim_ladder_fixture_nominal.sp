.param code=6 trimming=0
.csparam trim_nominal = 5.5m
vdd vdd 0 {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 {trimming ? 1.2 : vcc_pa}
xladder vdd vcc_pa 0 trim_ladder code={code} ratio=1.1
