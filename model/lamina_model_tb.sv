// Harness of the lamina_dco model with lamina_trim in the loop.
`timescale 1ps / 1fs

module lamina_model_tb;

  localparam real REF_HALF_PS = 10000.0;  // 50 MHz clk_ref
  localparam int  SEARCH_LIMIT = 256;     // clk_ref cycles before a search counts as hung
  localparam int  SETTLE_EDGES = 4;       // clk_out rising edges after a change of word
  localparam int  PERIODS = 8;            // even, so both kinds of doubled cycle weigh alike
  localparam int  WATCHDOG = 4096;        // clk_ref cycles of the whole run

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] code_in = 4'd0;
  logic       dbl_in = 1'b0;
  logic [3:0] code;
  logic       dbl;
  logic [2:0] trim;
  logic       det_en;
  logic       done;
  logic       clk_out;
  logic       cmp;

  lamina_trim trim_logic (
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

  lamina_dco dco (
      .code(code),
      .dbl(dbl),
      .trim(trim),
      .det_en(det_en),
      .clk_ref(clk_ref),
      .clk_out(clk_out),
      .cmp(cmp)
  );

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // A falling edge puts the trim logic in reset before the model's ring starts at 1 ps.
  initial #0.5 rst_n = 1'b0;

  initial begin
    repeat (WATCHDOG) @(posedge clk_ref);
    $fatal(1, "lamina_model_tb: still running after %0d clk_ref cycles", WATCHDOG);
  end

  // CLK_OUT PERIOD
  task automatic mean_period(output real period_ps);
    real first;
    repeat (SETTLE_EDGES) @(posedge clk_out);
    first = $realtime;
    repeat (PERIODS) @(posedge clk_out);
    period_ps = ($realtime - first) / PERIODS;
  endtask

  initial begin
    int  cycles;
    real period_ps;

    // SEARCH
    // Reset is released while clk_ref is high, half a cycle before the logic's first edge.
    #(3.5 * REF_HALF_PS);
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < SEARCH_LIMIT) begin
      @(negedge clk_ref);
      cycles++;
      #1;
    end
    if (!done) $fatal(1, "lamina_model_tb: no done after %0d clk_ref cycles", cycles);
    $display("lamina_model_tb search %0d %0d", trim, cycles);

    // FREQUENCY
    if (!$test$plusargs("search_only")) begin
      for (int mode = 0; mode < 2; mode++) begin
        for (int ring_code = 0; ring_code < 16; ring_code++) begin
          code_in = 4'(ring_code);
          dbl_in  = 1'(mode);
          mean_period(period_ps);
          $display("lamina_model_tb period %0d %0d %.4f", ring_code, mode, period_ps);
        end
      end
    end
    $display("lamina_model_tb end");
    $finish;
  end

endmodule
