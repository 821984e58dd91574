* COIL
* Loss is a series ladder of R parallel L instead of a resistor across the coil. The series
* resistance then rises with frequency as skin effect does, so Q climbs from 15 at 24.125 GHz to
* about 21 at 60 GHz, where a parallel resistor would pull it down to about 6.6 and overdamp
* every resonator above the band.
* The DC resistance takes tc1 = 3.9e-3 per K, an assumed value for thick aluminium or copper top
* metal. The rungs have no temperature coefficient.
.subckt coil p m l=1n
rdc p n1 {1e9*l} tc1=3.9e-3 ; 1 ohm per nH at 27 C, copied by the replica rsil
lmain n1 n2 {0.9457*l}
rskin1 n2 n3 {4.6e9*l}
lskin1 n2 n3 {0.16*l}
rskin2 n3 m {16.39e9*l}
lskin2 n3 m {0.068*l}
.ends coil

* TRANSFORMER
* The primary is an interleaved two-turn centre-tapped winding with its halves coupled at 0.6,
* which keeps the common-mode inductance at each collector near 0.15 l. Each half carries half
* of the coil ladder, so the whole primary equals a coil of l.
* The ladder is not coupled, so the main inductors couple at 0.846 to the secondary. That
* gives an effective k = Im(Z21)/sqrt(Im(Z11) Im(Z22)) of 0.8 at 24.125 GHz.
.subckt transformer pa ct pb sa sb l=200p

* primary, first half
rdca pa na1 {0.5e9*l} tc1=3.9e-3
lmaina na1 na2 {0.2955*l} ; 0.9457 l over 2 (1 + 0.6)
rskina1 na2 na3 {2.3e9*l}
lskina1 na2 na3 {0.08*l}
rskina2 na3 ct {8.195e9*l}
lskina2 na3 ct {0.034*l}

* primary, second half
rskinb2 ct nb3 {8.195e9*l}
lskinb2 ct nb3 {0.034*l}
rskinb1 nb3 nb2 {2.3e9*l}
lskinb1 nb3 nb2 {0.08*l}
lmainb nb2 nb1 {0.2955*l}
rdcb nb1 pb {0.5e9*l} tc1=3.9e-3

* secondary
rdcs sa ns1 {1e9*l} tc1=3.9e-3
lmains ns1 ns2 {0.9457*l}
rskins1 ns2 ns3 {4.6e9*l}
lskins1 ns2 ns3 {0.16*l}
rskins2 ns3 sb {16.39e9*l}
lskins2 ns3 sb {0.068*l}

* coupling
khalves lmaina lmainb 0.6
kprimarya lmaina lmains 0.7566 ; 0.846 sqrt((1 + 0.6) / 2)
kprimaryb lmainb lmains 0.7566
.ends transformer

* BASE LOOP
* Wiring inductance from a half's base line through its bypass capacitors back to vss. The drawn core
* feeds a 60 um Metal3 line at its centre and returns through a TopMetal1 strap over the bypass bank,
* about 15 pH with 2 to 5 pH allowed for the return outside the core (l_loop in diabec.sp).
.subckt loop p m l=15p
rwire p n1 0.1
lwire n1 m {l}
.ends loop
