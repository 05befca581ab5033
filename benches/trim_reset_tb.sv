// Reset test of lamina_trim with inputs that start unknown or move from time 0.
`timescale 1ns / 1ps

module trim_reset_tb;

  localparam real HALF_PERIOD = 10.0;  // 50 MHz clk_ref
  localparam real CHECK_STEP = 0.5;
  localparam int REPORTED = 20;  // unknown outputs printed in full

  logic       clk_ref;
  logic       rst_n;
  logic       cmp;
  logic [3:0] code_in;
  logic       dbl_in;

  logic [3:0] code;
  logic       dbl;
  logic [2:0] trim;
  logic       det_en;
  logic       done;

  lamina_trim dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .cmp(cmp),
      .code_in(code_in),
      .dbl_in(dbl_in),
      .code(code),
      .dbl(dbl),
      .trim(trim),
      .det_en(det_en),
      .done(done)
  );

  // INPUTS
  // cmp moves from time 0, the clock and the PLL word start unknown.
  int seed = 11;

  initial begin
    forever begin
      cmp = 1'($random(seed));
      #3.7;
    end
  end

  initial begin
    #23 clk_ref = 1'b0;
    forever #(HALF_PERIOD) clk_ref = ~clk_ref;
  end

  initial begin
    #57;
    forever begin
      code_in = 4'($random(seed));
      dbl_in  = 1'($random(seed));
      #6.1;
    end
  end

  // CHECKS
  int checks = 0;
  int unknown_outputs = 0;
  int reported = 0;
  bit checking = 1'b0;

  function automatic int unknown_bits(input logic [9:0] value);
    int count = 0;
    for (int position = 0; position < 10; position++)
      if (value[position] !== 1'b0 && value[position] !== 1'b1) count++;
    return count;
  endfunction

  function automatic void sample();
    int count = unknown_bits({code, dbl, trim, det_en, done});
    checks++;
    unknown_outputs += count;
    if (count > 0 && reported < REPORTED) begin
      reported++;
      $display("UNKNOWN at %0.3f ns: code %b dbl %b trim %b det_en %b done %b", $realtime, code, dbl, trim, det_en,
               done);
    end
  endfunction

  always begin
    #(CHECK_STEP);
    if (checking) sample();
  end

  // RESETS
  // Power-up reset while the clock is still unknown, then a second reset in the middle of a search.
  initial begin
    #5.2 rst_n = 1'b0;
    checking = 1'b1;
    #0.001 sample();
    #100 rst_n = 1'b1;
    #95.4 rst_n = 1'b0;
    #0.001 sample();
    #41 rst_n = 1'b1;
    #400;
    $display("trim_reset_tb: checks %0d unknown_outputs %0d", checks, unknown_outputs);
    $finish;
  end

endmodule
