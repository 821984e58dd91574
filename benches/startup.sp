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

* FINAL VALUE
* The operating point with en high gives the final output-stage current. An average late in the
* transient would hide a slow tail of the DAC gate line.
op
let ios_op = -i(vccpa)
let supply_op = -i(vccpa) - i(vvdd)
set ios_final = "$&ios_op"
set supply_final = "$&supply_op"

save i(vccpa) i(vvdd)
tran 10p 300n 0 20p
let ios = -i(vccpa)
let supply = -i(vccpa) - i(vvdd)
meas tran ios_end avg ios from=290n to=300n

* DISABLED CURRENT
* The transient starts from the operating point with en low, so the current before the edge is the
* disabled supply current.
let disabled_stop = enable_at - 100p
meas tran disabled_a avg supply from=1n to=$&disabled_stop

* SETTLING
* The last moment outside 5% of the final output-stage current, counted from the enable edge. A
* transient that ends outside the band reads as settling at its end.
let outside = abs(ios - $ios_final) gt 0.05 * $ios_final
let late = time * outside
let settle_ns = 1e9 * (vecmax(late) - enable_at)
let end_error_pct = 100 * (ios_end - $ios_final) / $ios_final
let supply_ma = 1e3 * $supply_final
let ios_ma = 1e3 * $ios_final
let disabled_ma = 1e3 * disabled_a
print ios_ma supply_ma settle_ns end_error_pct disabled_ma
rusage time
.endc
.end
