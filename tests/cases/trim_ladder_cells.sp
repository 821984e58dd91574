* Resistor-ladder stand-in for the output stage. At 27 C and 1.2 V the vcc_pa current
* is ratio x 5.5 mA x (0.81 + 0.032 code). Every resistor has tc1 = 2m and a resistor
* ties vcc_pa to vdd, so a reading at the wrong temperature or supply picks another code.

.subckt trim_ladder vdd vcc_pa vss code=6 ratio=1
.param gunit = {5.5m * ratio / 1.2}
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}

* FIXED PART AND MISMATCH
rfix vcc_pa vss {1 / (gunit * 0.76)} tc1=2m
rmatch vcc_pa vss {1 / (gunit * 0.05 * (1 + agauss(0, 0.05, 1)))} tc1=2m

* BINARY LADDER
rbit0 vcc_pa vss {bit0 > 0.5 ? 1 / (gunit * 0.032) : 1t} tc1=2m
rbit1 vcc_pa vss {bit1 > 0.5 ? 1 / (gunit * 0.064) : 1t} tc1=2m
rbit2 vcc_pa vss {bit2 > 0.5 ? 1 / (gunit * 0.128) : 1t} tc1=2m
rbit3 vcc_pa vss {bit3 > 0.5 ? 1 / (gunit * 0.256) : 1t} tc1=2m

* SUPPLY COUPLING
rsupply vcc_pa vdd {1 / (gunit * 0.2)} tc1=2m
.ends
