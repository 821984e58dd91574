* core, extracted by Magic
.subckt core a b vdd vss
X1 vdd g a vdd sg13_lv_pmos ad=3p pd=20u as=3p ps=20u w=10u l=2u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=5p pd=30u as=5p ps=30u w=10u l=2u pre_layout=0
X3 vdd g a vdd sg13_lv_pmos ad=4p pd=25u as=4p ps=25u w=10u l=2u pre_layout=0
X4 vdd g a vdd sg13_lv_pmos ad=3p pd=20u as=3p ps=20u w=5u l=2u pre_layout=0
X5 vdd g b vdd sg13_lv_pmos ad=3p pd=20u as=3p ps=20u w=10u l=2u pre_layout=0
X6 a b vss vss npn13g2 nx=1
X7 a b vss vss npn13g2 nx=1
Cw0 a vss 1.5e-15
.ends core
