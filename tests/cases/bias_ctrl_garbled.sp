* bias_ctrl with the vss net of xnor1 left out
.subckt bias_ctrl en trim[3] trim[2] trim[1] trim[0] sel[3] sel[2] sel[1] sel[0] selb[3] selb[2] selb[1] selb[0] shunt drv_off vdd vss

* BIT SELECTS
* Each DAC bit follows its trim input alone. selb comes from a NOR and sel from an AND, each with both
* inputs on the trim pin: the NOR switches low and the AND high in the input range, so at any
* mid-level at least one switch of the pair conducts and the bit's drain cannot float up and dump its
* charge into the replica when the pair switches over.
xnor0 selb[0] trim[0] trim[0] vdd vss sg13g2_nor2_1
xnor1 selb[1] trim[1] trim[1] vdd sg13g2_nor2_1
xnor2 selb[2] trim[2] trim[2] vdd vss sg13g2_nor2_1
xnor3 selb[3] trim[3] trim[3] vdd vss sg13g2_nor2_2 ; 0.3 pF of switch gate
xand0 sel[0] trim[0] trim[0] vdd vss sg13g2_and2_1
xand1 sel[1] trim[1] trim[1] vdd vss sg13g2_and2_1
xand2 sel[2] trim[2] trim[2] vdd vss sg13g2_and2_1
xand3 sel[3] trim[3] trim[3] vdd vss sg13g2_and2_2

* SHUNTS
xinv_shunt shunt en vdd vss sg13g2_inv_2 ; shunt switch gate in the core, 40u
xinv_drv drv_off en vdd vss sg13g2_inv_2

* WIRE LOAD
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
