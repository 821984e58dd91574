* kick bench: ringing of the whole amplifier after current kicks at four nodes, no drive
.include dut.inc

* TERMINATIONS AND KICKS
rsp in_p 0 25
rsn in_n 0 25
rload out 0 50
ikc 0 xdut.c_p pulse(0 2m 0.2n 2p 2p 5p 1)
ike 0 xdut.e_n pulse(0 2m 0.3n 2p 2p 5p 1)
ikd 0 xdut.d_p pulse(0 2m 0.4n 2p 2p 5p 1)
ikb 0 xdut.b_n pulse(0 2m 0.5n 2p 2p 5p 1)

.control
set num_threads=1
save v(xdut.c_p) v(xdut.c_n)
tran 0.5p 3n 0 0.5p
let cm = v(xdut.c_p) + v(xdut.c_n)
let dm = v(xdut.c_p) - v(xdut.c_n)

* A mode that grows reads larger in the late window than in the early one.
meas tran cm_early pp cm from=1n to=1.5n
meas tran cm_late pp cm from=2.5n to=3n
meas tran dm_early pp dm from=1n to=1.5n
meas tran dm_late pp dm from=2.5n to=3n
let cm_growth = cm_late / cm_early
let dm_growth = dm_late / dm_early
print cm_growth dm_growth
rusage time
.endc
.end
