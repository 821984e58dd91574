// Trim DAC bit selects and enable shunts of the bias block.
module bias_ctrl (
    input  logic       en,
    input  logic [3:0] trim,
    output logic [3:0] sel,
    output logic [3:0] selb,
    output logic       shunt,
    output logic       drv_off
);

  // The circuit takes selb from a NOR2 and sel from an AND2 with tied inputs, for their switching
  // thresholds. Synthesis gives inverters and wires, which the equivalence check accepts as the same logic.
  assign sel     = trim;
  assign selb    = ~trim;
  assign shunt   = ~en;
  assign drv_off = ~en;

endmodule
