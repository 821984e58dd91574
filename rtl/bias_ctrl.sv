// Enable and trim select decoder of the bias DAC, with every branch on while disabled.
module bias_ctrl (
    input  logic       en,
    input  logic [3:0] trim,
    output logic [3:0] sel,
    output logic [3:0] selb,
    output logic       shunt,
    output logic       drv_off
);

  assign sel     = trim | {4{~en}};
  assign selb    = ~sel;
  assign shunt   = ~en;
  assign drv_off = ~en;

endmodule
