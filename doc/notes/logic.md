# Bias control logic

bias_ctrl sets the trim DAC's bit switches from the four trim inputs and drives the enable shunts from en. Each DAC bit follows its trim input alone, whatever en is. The block is combinational and has no clock. The transistor-level circuit (circuits/bias_ctrl.sp) is built from kit standard cells, and rtl/bias_ctrl.sv describes the same logic for the digital flow.

| Port | Direction | Function |
|---|---|---|
| en | input | enable, high for normal operation |
| trim[3:0] | input | trim code from the tester |
| sel[3:0] | output | trim[k] |
| selb[3:0] | output | NOT trim[k] |
| shunt | output | NOT en, gate of the shunt NMOS at the replica node |
| drv_off | output | NOT en, the driver's disable shunt |

| en | trim | sel | selb | shunt | drv_off |
|---|---|---|---|---|---|
| 1 | code | code | NOT code | 0 | 0 |
| 0 | code | code | NOT code | 1 | 1 |

In the circuit selb[k] comes from a nor2 and sel[k] from an and2, each with both inputs on trim[k]. The logic is that of an inverter and a buffer, but the nor2 switches at a lower input level and the and2 at a higher one. At a mid-level trim input both outputs are low, so both PMOS switches of the bit conduct while the pair changes over. The RTL writes the plain logic, and synthesis turns it into inverters and wires.

## Bench

rtl/bias_ctrl_tb.sv runs in Icarus (iverilog -g2012). Its reference model is written per bit from the table above and shares no expression with the RTL. It also tells which outputs the driven pins fix. A select pair is fixed by its own trim pin, and shunt and drv_off by en. Each fixed output bit that differs from the model or is unknown counts as one failure, and the bench prints `failures = N`. rtl/logic.sh compiles and runs it in the run folder and exits non-zero when the bench does not compile or prints no count.

The bench runs three parts.

1. All 32 combinations of en and trim, where every output must be known and right.
2. Power-up. All pins start at x, or all at z, and then come to one of the 32 combinations, en first or trim first. With only en driven, shunt and drv_off must already be known and right. With only trim driven, every select must be. Once all pins are driven, every output must be known at once.
3. Every mix of 0, 1, x and z on the five pins (1024 in all). With en low, shunt and drv_off must be known whatever trim is, and each select pair must be known whenever its trim pin is driven, whatever en is.

Outputs whose pins are still undriven are not checked, because the selects now follow trim and cannot be known before it is.

The logic bench gave failures = 0 (`make rtl`, 2026-12-20). On a copy of the RTL with tests/faults/selects_gated_by_en.patch applied, where the selects are forced on while en is low as in the earlier design, the same bench gave failures = 2112. Three more slips tried on copies counted 1056 (sel gated by en the other way), 528 (shunt taken from trim[0]) and 736 (drv_off left undriven).

## Flow

flow/flow.sh runs the stock ORFS flow of the platform ihp-sg13g2 through to the final database, with every work folder of the flow inside the run folder. It then times the routed block once at each Liberty corner, with only that corner loaded, reads the routing DRC report and proves the routed netlist equal to the circuit.

| Setting | Value |
|---|---|
| Liberty | the kit's own views (revision 0.1.4): slow 1.08 V 125 C, fast 1.32 V -40 C, typical for synthesis |
| CORNERS | slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES |
| Die and core | 101 um by 101 um die, 61 um by 61 um core |
| PLACE_DENSITY | 0.6 |
| HOLD_SLACK_MARGIN | 0.05 ns |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, without decap cells |
| NUM_CORES | 2 |
| Virtual clock | 4 ns, with 1 ns input and 1 ns output delay on every port |
| Port loads | 20 fF on sel and selb, 60 fF on shunt, 30 fF on drv_off, inputs driven by sg13g2_buf_1 |
| Sign-off timing | set_timing_derate -early 0.95 and -late 1.05, OpenRCX parasitics of the routed block |

The core is far larger than the cells need because the stock power grid's TopMetal straps stopped the floorplan (PDN-0185) in a core 52.9 um wide. With a 17.5 um margin between die and core, the outer core ring ended 1 um from the die edge, and the detailed router kept one Metal3 spacing violation between VDD and the pin of selb[3] there through more than 25 iterations. We stopped that run and widened the margin to 20 um.

The budget leaves the cells 2 ns from any input to any output. The outputs move the DAC's bit switches and the shunt, whose cap_cmim cancels the gate line's kick at enable, so their edges must stay close to one another and well inside the gate line's recovery of some tens of ns. 2 ns keeps them there and is still a real bound on a chain of slow cells.

### Results

All figures are from one run of flow/flow.sh (`make flow`, 2026-12-20) on the routed layout with OpenRCX parasitics.

| Figure | Value |
|---|---|
| Worst slack at the slow corner | 1.4401 ns, setup, en to shunt |
| Worst slack at the fast corner | 1.7640 ns, setup, en to shunt |
| Worst hold slack | 2.3020 ns (slow), 2.1261 ns (fast), trim[0] to sel[0] |
| Violations after detailed routing | 0 |
| Cells | 20: 5 inv_2, and 15 buf_1 that the flow adds at the 5 inputs and 10 outputs |
| Cell area | 145 um2, 4% of the core |
| Fill cells | 909 |
| Run time of the stock flow | 95 s wall and 99 s CPU |

Synthesis leaves sel[k] as a wire from trim[k] and maps selb[k] to an inverter. shunt and drv_off share one inverter. The flow buffers every port, so each sel[k] runs from the input buffer of trim[k] through its own output buffer, and every output still has a timed path at both corners. The timing reports, the flow's logs and its DRC report stay in the run folder. flow/reports.py reads them. It fails on a slack line it cannot parse, a slack whose sign disagrees with MET or VIOLATED, fewer than the 10 outputs reached by setup or by hold paths, or a DRC report that is not made of whole violation records.

## Equivalence with the circuit

flow/equiv.py converts the bias_ctrl subcircuit into structural Verilog. Pin order comes from the kit's SPICE library and pin direction from its Verilog models. A cell may have several pins on one net, as the tied nor2 and and2 have. Every cell's VDD and VSS must sit on vdd and vss, and the estimated wire loads (cparasitic) are set aside. A line that is not a kit cell or a wire load, a cell with the wrong number of nets, an unknown cell, a net driven twice or a missing .ends fails the check. Yosys then reads the kit's Verilog models of the cells used, with their specify blocks removed because Yosys cannot parse the models' ifnone edge paths. It builds a miter of the two netlists that matches ports by name, and proves each output equal with sat. A difference names the output and an input vector that shows it.

The flow bench runs the check on the routed netlist (6_final.v). It found every output equal (equivalence_differences = 0, same run as above). `make unit` runs it against a plain Yosys synthesis of the RTL onto the kit's slow Liberty, without place and route, and checks that these copies in tests/cases are refused:

| Copy | Result |
|---|---|
| bias_ctrl_or_as_and.sp, sel[2] from an or2 in place of its and2 | not found, sel equal (a known miss) |
| bias_ctrl_tied_to_neighbour.sp, second input of the selb[1] nor2 on trim[0] | selb differs (en = 1, trim = 0101) |
| bias_ctrl_drv_off_buffered.sp, drv_off from a buffer | drv_off differs |
| bias_ctrl_garbled.sp, one net missing | fails to read |
| bias_ctrl_unknown_cell.sp | fails to read |
| bias_ctrl_transistor.sp, a bare MOS beside the cells | fails to read |

An or2 with both inputs on one net is the same logic as the and2, so the proof cannot see the swap in bias_ctrl_or_as_and.sp. The or2 switches at the lower level, like the nor2 beside it, and the two switches of the bit then no longer overlap at a mid-level input. The unit test is kept and marked as an expected failure, and a swap like this needs a transistor-level check at mid-level inputs.

### shunt and drv_off

shunt and drv_off are both NOT en, each from its own inv_2. The check looks for output pairs that can be swapped without changing any cell or connection, and it reports exactly one, shunt and drv_off. A swap of the two therefore gives the same circuit up to instance names and the estimated wire loads (5 fF on shunt, 10 fF on drv_off), and no functional test can tell them apart. A unit test fails if the two outputs stop being interchangeable, for example when one of them gets its own function.

## Tools

The logic bench needs iverilog and vvp, the flow needs the ORFS installation under $FLOW_HOME with openroad and yosys, and the equivalence check needs yosys. All of them are on this machine under /usr/local/bin. GNU time (/usr/bin/time) measures the flow's run time.
