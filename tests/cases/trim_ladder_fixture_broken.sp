.param code=6 trimming=0
vdd vdd 0 {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 {trimming ? 1.2 : vcc_pa}
xladder vdd vcc_pa 0 trim_ladder code={code} ratio=1.1

* The value is infinite at code 13, so that reading fails to parse.
rbroken vcc_pa 0 {1g / (13 - code)}
