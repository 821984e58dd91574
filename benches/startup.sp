* startup bench: enable rising with supplies and reference present
.include dut.inc
.include trim_search.inc
.param en_from=0 en_at=2n
.csparam enable_at = {en_at}

* INPUT AND LOAD
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50

.control
set num_threads=1
save i(vccpa) i(vvdd)
tran 10p 150n 0 20p
let ios = -i(vccpa)
let supply = -i(vccpa) - i(vvdd)
meas tran ios_final avg ios from=140n to=150n
meas tran supply_a avg supply from=140n to=150n

* SETTLING
* The last moment outside 5% of the final output-stage current, counted from the enable edge.
let outside = abs(ios - ios_final) gt 0.05 * ios_final
let late = time * outside
let settle_ns = 1e9 * (vecmax(late) - enable_at)
let supply_ma = 1e3 * supply_a
let ios_ma = 1e3 * ios_final
print ios_ma supply_ma settle_ns
rusage time
.endc
.end
