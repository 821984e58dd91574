* core, extracted by Magic
.subckt core a vdd
X1 vdd g a vdd sg13_lv_pmos ad=3p pd=20u as=3p ps w=10u l=2u
.ends core
