.param code=6 trimming=0
vdd vdd 0 {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 {trimming ? 1.2 : vcc_pa}
xladder vdd vcc_pa 0 trim_ladder code={code} ratio=0.7
