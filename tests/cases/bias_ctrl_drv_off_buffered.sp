* bias_ctrl with drv_off from a buffer, so it follows en instead of its inverse
.subckt bias_ctrl en trim[3] trim[2] trim[1] trim[0] sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0] shunt drv_off vdd vss

* ENABLE
xinv_en en_b en vdd vss sg13g2_inv_2 ; eight gate loads

* BRANCH SELECTS
* While en is low every select is high, so the DAC gate line stays biased.
xor0 sel[0] trim[0] en_b vdd vss sg13g2_or2_1
xor1 sel[1] trim[1] en_b vdd vss sg13g2_or2_1
xor2 sel[2] trim[2] en_b vdd vss sg13g2_or2_1
xor3 sel[3] trim[3] en_b vdd vss sg13g2_or2_1
xnor0 selb[0] trim[0] en_b vdd vss sg13g2_nor2_1
xnor1 selb[1] trim[1] en_b vdd vss sg13g2_nor2_1
xnor2 selb[2] trim[2] en_b vdd vss sg13g2_nor2_1
xnor3 selb[3] trim[3] en_b vdd vss sg13g2_nor2_1

* SHUNTS
xinv_shunt shunt en vdd vss sg13g2_inv_2 ; shunt switch gate in the core, 40u
xinv_drv drv_off en vdd vss sg13g2_buf_2

* WIRE LOAD
xcwe en_b vss cparasitic c=3f
xcws0 sel[0] vss cparasitic c=3f
xcws1 sel[1] vss cparasitic c=3f
xcws2 sel[2] vss cparasitic c=3f
xcws3 sel[3] vss cparasitic c=3f
xcwb0 selb[0] vss cparasitic c=3f
xcwb1 selb[1] vss cparasitic c=3f
xcwb2 selb[2] vss cparasitic c=3f
xcwb3 selb[3] vss cparasitic c=3f
xcwsh shunt vss cparasitic c=5f
xcwd drv_off vss cparasitic c=10f ; runs to the driver block
.ends bias_ctrl
