* kick bench: ringing of the whole amplifier after current kicks at six nodes, no drive
.include dut.inc

* TERMINATIONS AND KICKS
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50
ikc 0 xdut.c_p pulse(0 2m 0.2n 2p 2p 5p 1)
ike 0 xdut.e_n pulse(0 2m 0.3n 2p 2p 5p 1)
ikd 0 xdut.d_p pulse(0 2m 0.4n 2p 2p 5p 1)
ikb 0 xdut.b_n pulse(0 2m 0.5n 2p 2p 5p 1)
ikv 0 vdd pulse(0 20m 0.6n 2p 2p 5p 1)
ikp 0 vcc_pa pulse(0 20m 0.7n 2p 2p 5p 1)

.control
set num_threads=1
save v(xdut.c_p) v(xdut.c_n) v(vdd) v(vcc_pa)
tran 0.5p 6n 0 0.5p
let cm = v(xdut.c_p) + v(xdut.c_n)
let dm = v(xdut.c_p) - v(xdut.c_n)

* A mode that grows reads larger in the late window than in the early one. The windows are 1 ns
* long and 4 ns apart, so that a supply ring of 3 to 7 GHz shows its decay.
meas tran cm_early pp cm from=1n to=2n
meas tran cm_late pp cm from=5n to=6n
meas tran dm_early pp dm from=1n to=2n
meas tran dm_late pp dm from=5n to=6n
meas tran vdd_early pp v(vdd) from=1n to=2n
meas tran vdd_late pp v(vdd) from=5n to=6n
meas tran vcc_early pp v(vcc_pa) from=1n to=2n
meas tran vcc_late pp v(vcc_pa) from=5n to=6n
let cm_growth = cm_late / cm_early
let dm_growth = dm_late / dm_early
let vdd_growth = vdd_late / vdd_early
let vcc_growth = vcc_late / vcc_early
let supply_growth = max(vdd_growth, vcc_growth)
print cm_growth dm_growth vdd_growth vcc_growth supply_growth
rusage time
.endc
.end
