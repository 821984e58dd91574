* TRIM FIXTURE
* The whole amplifier at zero drive, read by trim/trim.py through the vcc_pa source.
.include dut.inc
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50
