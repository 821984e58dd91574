.subckt output_match c_p c_n out vcc_pa vss

* PRIMARY TUNING
* The primary is tuned across the collectors and not from each collector to vss. Common mode
* then sees only device and wire capacitance against the small common-mode inductance of the
* centre-tapped primary, so its resonance stays near 156 GHz instead of 54 GHz, and the
* capacitor area is a quarter of the single-ended one. The two halves face opposite ways so
* that the bottom-plate parasitic loads c_p and c_n alike.
xcp c_p c_n cap_cmim w=7.4u l=7.4u ; 82 fF, with its twin and the pair tunes a 200 pH primary
xcn c_n c_p cap_cmim w=7.4u l=7.4u

* SECONDARY TUNING
xcs out vss cap_cmim w=5.5u l=5.5u ; 46 fF, sets 64 ohm across the collectors

* CENTRE TAP DECOUPLING
* Second-harmonic and common-mode currents of the pair return here, not through the supply pin.
xcdp0 vcc_pa vss cap_cmim w=26u l=26u ; 1 pF each
xcdp1 vcc_pa vss cap_cmim w=26u l=26u
* The lossless capacitors carry the pair's even-harmonic current. The series RC beside them damps their
* ring with the package inductance, as on vdd, and carries no DC.
xrdp vcc_pa vcc_pa_damp vss rsil w=2u l=4.16u ; 19 ohm, equal Q at 0.3 and 1 nH
xcdd0 vcc_pa_damp vss cap_cmim w=26u l=26u ; 4 pF in all, twice the decoupling
xcdd1 vcc_pa_damp vss cap_cmim w=26u l=26u
xcdd2 vcc_pa_damp vss cap_cmim w=26u l=26u
xcdd3 vcc_pa_damp vss cap_cmim w=26u l=26u

* WIRE LOAD
xcwp c_p vss cparasitic c=15f ; collector bus along ten devices
xcwn c_n vss cparasitic c=15f
xcwo out vss cparasitic c=10f
.ends output_match
