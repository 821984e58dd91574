coil and transformer figures at 27 C
.include circuits/lumped.sp

* COILS, 1 A DC AND 1 A AC IN
icoil3 0 p3 dc 1 ac 1
xcoil3 p3 0 coil l=0.3n
icoil10 0 p10 dc 1 ac 1
xcoil10 p10 0 coil l=1n

* TRANSFORMER, PRIMARY DRIVEN
iprimary 0 pa1 dc 0 ac 1
xtr1 pa1 ct1 0 sa1 0 transformer l=0.2n
rfloat1 ct1 0 1e12

* TRANSFORMER, SECONDARY DRIVEN
isecondary 0 sa2 dc 0 ac 1
xtr2 pa2 ct2 0 sa2 0 transformer l=0.2n
rfloat2 ct2 0 1e12
rfloat3 pa2 0 1e12

.control
set num_threads=1
set failures = 0

* DC RESISTANCE
op
let rdc_03n = v(p3)
let rdc_1n = v(p10)
print rdc_03n rdc_1n
set rdc_cold = "$&rdc_1n"
if (rdc_03n >= 0.297) & (rdc_03n <= 0.303)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (rdc_1n >= 0.99) & (rdc_1n <= 1.01)
else
  let count = $failures + 1
  set failures = "$&count"
end

* TEMPERATURE COEFFICIENT
option temp=125
op
let rdc_ratio_125c = v(p10) / $rdc_cold
print rdc_ratio_125c
if (rdc_ratio_125c >= 1.375) & (rdc_ratio_125c <= 1.39)
else
  let count = $failures + 1
  set failures = "$&count"
end
option temp=27

* AT 24.125 GHZ
ac lin 1 24.125e9 24.125e9
let omega = 2 * pi * frequency
let q_03n = real(imag(v(p3)) / real(v(p3)))
let q_1n = real(imag(v(p10)) / real(v(p10)))
let leff_03n_ph = real(1e12 * imag(v(p3)) / omega)
let leff_1n_ph = real(1e12 * imag(v(p10)) / omega)
let q_primary = real(imag(v(pa1)) / real(v(pa1)))
let q_secondary = real(imag(v(sa2)) / real(v(sa2)))
let k_effective = real(imag(v(sa1)) / sqrt(imag(v(pa1)) * imag(v(sa2))))
print q_03n q_1n leff_03n_ph leff_1n_ph q_primary q_secondary k_effective
if (q_03n >= 14.9) & (q_03n <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (q_1n >= 14.9) & (q_1n <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (leff_03n_ph >= 297) & (leff_03n_ph <= 303)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (leff_1n_ph >= 990) & (leff_1n_ph <= 1010)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (q_primary >= 14.9) & (q_primary <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (q_secondary >= 14.9) & (q_secondary <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (k_effective >= 0.795) & (k_effective <= 0.805)
else
  let count = $failures + 1
  set failures = "$&count"
end

* LEAST Q UP TO 60 GHZ
ac lin 1436 24.125e9 60e9
let qmin_03n = vecmin(real(imag(v(p3)) / real(v(p3))))
let qmin_1n = vecmin(real(imag(v(p10)) / real(v(p10))))
print qmin_03n qmin_1n
if (qmin_03n >= 15) & (qmin_03n <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end
if (qmin_1n >= 15) & (qmin_1n <= 15.1)
else
  let count = $failures + 1
  set failures = "$&count"
end

echo coil_failures = $failures
.endc
.end
