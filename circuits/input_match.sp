.subckt input_match in_p in_n b_p b_n ct vss

* SERIES CAPACITORS
* With the coil across the bases they bring 25 ohm a side up to the driver's input.
xcsp in_p b_p cap_cmim w=8.9u l=8.9u ; 119 fF
xcsn in_n b_n cap_cmim w=8.9u l=8.9u

* COMMON-MODE DAMPING
* The series capacitors leave the bases almost open to the source's common mode, so a small negative
* resistance of the driver from 3 to 20 GHz would show. The coil's centre tap is loaded here instead,
* through a capacitor so that the base bias is untouched.
xrct ct ctc vss rsil w=1.2u l=1.6u ; 10 ohm, holds the common-mode |S11| of the larger driver below 0.98 at ff_cold
xcct0 ctc vss cap_cmim w=26u l=26u ; 1 pF each, low enough at 3 GHz
xcct1 ctc vss cap_cmim w=26u l=26u
xcct2 ctc vss cap_cmim w=26u l=26u

* WIRE LOAD
xcwp in_p vss cparasitic c=8f ; pad side
xcwn in_n vss cparasitic c=8f
.ends input_match
