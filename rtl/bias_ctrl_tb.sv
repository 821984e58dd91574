// Self-checking bench of bias_ctrl over every input and through power-up with undriven pins.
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
  // Written per bit from the port table, apart from the assignments of the design. Outputs are packed
  // as {sel, selb, shunt, drv_off}.
  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  function automatic logic [9:0] expected(input logic enable, input logic [3:0] code);
    logic [3:0] select;
    logic       off;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      select[bit_index] = code[bit_index] === 1'b1;
    off = enable === 1'b0;
    return {select, ~select, off, off};
  endfunction

  // Outputs whose inputs are driven, so they must be known. A select pair depends on its own trim pin
  // alone, and shunt and drv_off on en alone.
  function automatic logic [9:0] fixed(input logic enable, input logic [3:0] code);
    logic [3:0] select;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      select[bit_index] = known(code[bit_index]);
    return {select, select, known(enable), known(enable)};
  endfunction

  // CHECK
  // Every output bit in the mask that is unknown or differs from the model counts as one failure.
  task automatic check(input string label, input logic [9:0] mask);
    logic [9:0] seen;
    logic [9:0] wanted;
    logic [9:0] shown;
    int wrong = 0;
    int unknown = 0;
    #1;
    seen   = {sel, selb, shunt, drv_off};
    wanted = expected(en, trim);
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      shown[bit_index] = mask[bit_index] ? wanted[bit_index] : 1'bx;
      if (mask[bit_index] && seen[bit_index] !== wanted[bit_index]) begin
        wrong++;
        if (!known(seen[bit_index])) unknown++;
      end
    end
    if (wrong != 0) begin
      $display("%s: en=%b trim=%b gives sel=%b selb=%b shunt=%b drv_off=%b, expected %b (%0d unknown)",
               label, en, trim, sel, selb, shunt, drv_off, shown, unknown);
      failures += wrong;
    end
  endtask

  logic [1:0] undriven = 2'bzx;
  logic [3:0] levels = 4'bzx10;

  initial begin
    // EVERY INPUT COMBINATION
    for (int index = 0; index < 32; index++) begin
      en   = index[0];
      trim = index[4:1];
      check("table", '1);
    end

    // POWER-UP
    // All pins start at x or at z and come to their levels, en first or trim first. The outputs that
    // follow a pin must be known from the moment it is driven, and all of them once every pin is.
    for (int start = 0; start < 2; start++)
      for (int index = 0; index < 32; index++)
        for (int order = 0; order < 2; order++) begin
          en   = undriven[start];
          trim = {4{undriven[start]}};
          #1;
          if (order == 0) begin
            en = index[0];
            check("power-up, en driven", fixed(en, trim));
          end else begin
            trim = index[4:1];
            check("power-up, trim driven", fixed(en, trim));
          end
          en   = index[0];
          trim = index[4:1];
          check("power-up, all driven", '1);
        end

    // PARTLY DRIVEN PINS
    // Every mix of 0, 1, x and z on the five pins. With en low, shunt and drv_off must be known whatever
    // trim is, and each select pair must be known whenever its trim pin is driven, whatever en is.
    for (int index = 0; index < 1024; index++) begin
      en = levels[index%4];
      for (int bit_index = 0; bit_index < 4; bit_index++)
        trim[bit_index] = levels[(index>>(2*bit_index+2))%4];
      check("partly driven", fixed(en, trim));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
