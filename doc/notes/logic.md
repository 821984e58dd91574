# Bias control logic

bias_ctrl sets the trim DAC's bit switches from the four trim inputs and holds the bias in a known state while en is low. It is combinational and has no clock. The transistor-level circuit (circuits/bias_ctrl.sp) is built from kit standard cells, and rtl/bias_ctrl.sv describes the same logic for the digital flow.

| Port | Direction | Function |
|---|---|---|
| en | input | enable, high for normal operation |
| trim[3:0] | input | trim code from the tester |
| sel[3:0] | output | trim[k] OR NOT en, so every DAC branch is on while disabled |
| selb[3:0] | output | NOT sel[k] |
| shunt | output | NOT en, gate of the shunt NMOS at the replica node |
| drv_off | output | NOT en, the driver's disable shunt |

| en | trim | sel | selb | shunt | drv_off |
|---|---|---|---|---|---|
| 1 | code | code | NOT code | 0 | 0 |
| 0 | any, unknown included | 1111 | 0000 | 1 | 1 |

## Bench

rtl/bias_ctrl_tb.sv runs in Icarus (iverilog -g2012). Its reference model is written per bit from the table above and shares no expression with the RTL. The bench applies all 32 combinations of en and trim and then holds en low while the trim inputs are x, z or a mix of both, one bit at a time and all together. Each output bit that differs from the model or is unknown counts as one failure, and the bench prints `failures = N`. rtl/logic.sh compiles and runs it in the run folder and exits non-zero when the bench does not compile or prints no count.

The logic bench gave failures = 0 (RTL in Icarus, `signoff sim signoff/diabec.toml logic flow --corner tt -j 2`, 2026-12-20). On a copy of the project with tests/faults/selb_ignores_en.patch applied, where selb follows the trim inputs alone, the same bench gave failures = 75 (2026-12-20). Two more slips tried on copies counted 150 (sel taken from trim alone) and 43 (drv_off left undriven).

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

All figures are from the flow bench (`signoff sim signoff/diabec.toml logic flow --corner tt -j 2`, run twice on 2026-12-20) on the routed layout with OpenRCX parasitics. Both runs and an earlier run of flow/flow.sh by hand gave the same slacks.

| Figure | Value |
|---|---|
| Worst slack at the slow corner | 1.1589 ns, setup, en to selb[2] |
| Worst slack at the fast corner | 1.6485 ns, setup, en to selb[2] |
| Worst hold slack | 2.3505 ns (slow), 2.1466 ns (fast) |
| Violations after detailed routing | 0 |
| Cells | 25: 1 inv_1, 4 nand2b_1, 4 nor2b_2 and 16 buf_1 that the flow adds at the ports and in placement |
| Cell area | 209 um2, 6% of the core |
| Fill cells | 895 |
| Run time of the stock flow | 64 s wall and 72 s CPU on the first run, 99 s wall and 100 s CPU on the second |

Synthesis maps sel[k] to a nand2b and selb[k] to a nor2b, each from trim[k] and en, and drives shunt and drv_off from one inverter through separate output buffers. The timing reports, the flow's logs and its DRC report stay in the run folder. flow/reports.py reads them. It fails on a slack line it cannot parse, a slack whose sign disagrees with MET or VIOLATED, fewer than the 10 outputs reached by setup or by hold paths, or a DRC report that is not made of whole violation records.

## Equivalence with the circuit

flow/equiv.py converts the bias_ctrl subcircuit into structural Verilog. Pin order comes from the kit's SPICE library and pin direction from its Verilog models. Every cell's VDD and VSS must sit on vdd and vss, and the estimated wire loads (cparasitic) are set aside. A line that is not a kit cell or a wire load, a cell with the wrong number of nets, an unknown cell, a net driven twice or a missing .ends fails the check. Yosys then reads the kit's Verilog models of the cells used, with their specify blocks removed because Yosys cannot parse the models' ifnone edge paths. It builds a miter of the two netlists that matches ports by name, and proves each output equal with sat. A difference names the output and an input vector that shows it.

The flow bench runs the check on the routed netlist (6_final.v). It found every output equal (equivalence_differences = 0, same run as above). `make unit` runs it against a plain Yosys synthesis of the RTL onto the kit's slow Liberty, without place and route, and checks that these copies in tests/cases are refused:

| Copy | Result |
|---|---|
| bias_ctrl_or_as_and.sp, sel[2] from an and2 | sel differs (en = 0, trim = 1011) |
| bias_ctrl_drv_off_buffered.sp, drv_off from a buffer | drv_off differs |
| bias_ctrl_garbled.sp, one net missing | fails to read |
| bias_ctrl_unknown_cell.sp | fails to read |
| bias_ctrl_transistor.sp, a bare MOS beside the cells | fails to read |

### shunt and drv_off

shunt and drv_off are both NOT en, each from its own inv_2. The check looks for output pairs that can be swapped without changing any cell or connection, and it reports exactly one, shunt and drv_off. A swap of the two therefore gives the same circuit up to instance names and the estimated wire loads (5 fF on shunt, 10 fF on drv_off), and no functional test can tell them apart. A unit test fails if the two outputs stop being interchangeable, for example when one of them gets its own function.

## Tools

The logic bench needs iverilog and vvp, the flow needs the ORFS installation under $FLOW_HOME with openroad and yosys, and the equivalence check needs yosys. All of them are on this machine under /usr/local/bin. GNU time (/usr/bin/time) measures the flow's run time.
