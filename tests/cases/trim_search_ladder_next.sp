* trim search on a resistor ladder, expected code 8 from the last comparison
* At 27 C and 1.2 V code 7 reads about 97.7% and code 8 about 100.7% of nominal. The bit
* decisions stop at 7, and the comparison of 7 with 8 must pick 8.

.option seed=7
.temp 125
.param vdd=1.08 vcc_pa=1.08
.csparam trim_nominal = 5.5m

.include trim_ladder_cells.sp
.param code=6 trimming=0
vdd vdd 0 {trimming ? 1.2 : vdd}
vccpa vcc_pa 0 {trimming ? 1.2 : vcc_pa}
xladder vdd vcc_pa 0 trim_ladder code={code} ratio=0.945

.include ../../benches/trim_search.inc

.control
op
let failures = 0
if $trim_code <> 8
  let failures = failures + 1
end

* corner after the search
let expected = 1.08 * 5.5m * 0.945 / 1.2 * (0.81 + 0.032 * 8) / (1 + 2m * 98)
if abs(-i(vccpa) / expected - 1) > 0.01
  let failures = failures + 1
end
if (abs($temp - 125) > 0.01) | (abs(v(vdd) - 1.08) > 1e-3) | (abs(v(vcc_pa) - 1.08) > 1e-3)
  let failures = failures + 1
end
echo "trim_search_failures = $&failures"
.endc
.end
