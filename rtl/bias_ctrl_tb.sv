// Self-checking bench of bias_ctrl over every input and with unknown trim inputs while disabled.
`timescale 1ns / 1ps

module bias_ctrl_tb;

  logic       en;
  logic [3:0] trim;
  wire  [3:0] sel;
  wire  [3:0] selb;
  wire        shunt;
  wire        drv_off;

  int failures = 0;

  bias_ctrl dut (
      .en(en),
      .trim(trim),
      .sel(sel),
      .selb(selb),
      .shunt(shunt),
      .drv_off(drv_off)
  );

  // REFERENCE MODEL
  // Written per bit from the enable table, apart from the assignments of the design.
  function automatic logic [9:0] expected(input logic enable, input logic [3:0] code);
    logic [3:0] select;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      select[bit_index] = enable ? code[bit_index] : 1'b1;
    return {select, ~select, !enable, !enable};
  endfunction

  function automatic int count_unknown(input logic [9:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int count_wrong(input logic [9:0] value, input logic [9:0] wanted);
    int count = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (value[bit_index] !== wanted[bit_index]) count++;
    return count;
  endfunction

  task automatic check(input string label, input logic [9:0] wanted);
    logic [9:0] seen;
    int unknown;
    int wrong;
    #1;
    seen    = {sel, selb, shunt, drv_off};
    unknown = count_unknown(seen);
    wrong   = count_wrong(seen, wanted);
    if (wrong != 0) begin
      $display("%s: en=%b trim=%b gives sel=%b selb=%b shunt=%b drv_off=%b, expected %b (%0d unknown)",
               label, en, trim, sel, selb, shunt, drv_off, wanted, unknown);
      failures += wrong;
    end
  endtask

  initial begin
    // EVERY INPUT COMBINATION
    for (int index = 0; index < 32; index++) begin
      en   = index[0];
      trim = index[4:1];
      check("table", expected(en, trim));
    end

    // DISABLED WITH UNKNOWN TRIM
    // Every unknown output bit differs from the known expected level, so it counts once.
    en = 1'b0;
    foreach (trim[bit_index]) begin
      trim = 4'b0000;
      trim[bit_index] = 1'bx;
      check("reset x", 10'b1111_0000_1_1);
      trim[bit_index] = 1'bz;
      check("reset z", 10'b1111_0000_1_1);
    end
    trim = 4'bxxxx;
    check("reset x", 10'b1111_0000_1_1);
    trim = 4'bzzzz;
    check("reset z", 10'b1111_0000_1_1);
    trim = 4'bx0z1;
    check("reset mixed", 10'b1111_0000_1_1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
