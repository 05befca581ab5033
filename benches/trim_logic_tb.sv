// Self-checking testbench of lamina_trim driving the real-number model of the macro.
`timescale 1ns / 1ps

module trim_logic_tb;

  localparam real HALF_PERIOD = 10.0;  // 50 MHz clk_ref
  localparam int SEARCH_LIMIT = 64;  // reference cycles from reset release to done
  localparam int HOLD_CYCLES = 16;
  localparam int TRIMS = 8;
  localparam logic [3:0] SEARCH_CODE = 4'd8;
  localparam logic [2:0] RESET_TRIM = 3'b100;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic [3:0] code_in = 4'd3;
  logic       dbl_in = 1'b0;
  logic       model_cmp;
  logic       bench_cmp = 1'b0;
  logic       drive_cmp = 1'b0;  // the bench, not the model, drives cmp
  logic       cmp;

  logic [3:0] code;
  logic       dbl;
  logic [2:0] trim;
  logic       det_en;
  logic       done;
  logic       clk_out;

  assign cmp = drive_cmp ? bench_cmp : model_cmp;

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

  lamina_dco macro (
      .code(code),
      .dbl(dbl),
      .trim(trim),
      .det_en(det_en),
      .clk_ref(clk_ref),
      .clk_out(clk_out),
      .cmp(model_cmp)
  );

  always #(HALF_PERIOD) clk_ref = ~clk_ref;

  // REPORTING
  string case_name = "unnamed";
  int    checks = 0;
  int    failures = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %0.3f ns", case_name, what, $realtime);
    end
  endfunction

  // REFERENCES
  // Both read the model's own table. The search compares duty with the half leg off against the
  // detector's threshold, and the exhaustive best is judged with the half leg on, as it runs.
  function automatic int correct_search();
    int result = 0;
    for (int position = 2; position >= 0; position--) begin
      int trial = result | (1 << position);
      if (macro.duty_pct[trial][0] > 50.0 + macro.det_offset_pct) result = trial;
    end
    return result;
  endfunction

  function automatic real distance(input int trial);
    real error = macro.duty_pct[trial][1] - 50.0;
    return error < 0.0 ? -error : error;
  endfunction

  function automatic int exhaustive_best();
    int best = 0;
    for (int trial = 1; trial < TRIMS; trial++) if (distance(trial) < distance(best)) best = trial;
    return best;
  endfunction

  int search_cycles;  // falling edges of clk_ref from reset release to done
  int expected_trim;
  int best_trim;

  // SEQUENCE TRACKING
  int         edges = 0;  // falling edges of clk_ref since reset release
  int         searches = 0;
  logic [2:0] held_trim;

  always @(posedge rst_n) edges = 0;
  always @(negedge clk_ref) if (rst_n === 1'b1) edges++;

  // OUTPUT CHECKS
  // Bits are compared one at a time because Icarus 13 reads $isunknown of this concatenation as 1.
  function automatic int unknown_bits(input logic [9:0] value);
    int count = 0;
    for (int position = 0; position < 10; position++)
      if (value[position] !== 1'b0 && value[position] !== 1'b1) count++;
    return count;
  endfunction

  function automatic void check_outputs(input string moment);
    check(unknown_bits({code, dbl, trim, det_en, done}) == 0, $sformatf("unknown output %s", moment));
    if (rst_n !== 1'b1) begin
      check(code === SEARCH_CODE && dbl === 1'b1, $sformatf("code %0d dbl %b in reset, %s", code, dbl, moment));
      check(trim === RESET_TRIM, $sformatf("trim %b in reset, %s", trim, moment));
      check(det_en === 1'b0 && done === 1'b0, $sformatf("det_en %b done %b in reset, %s", det_en, done, moment));
      return;
    end
    check(det_en === (edges >= 1 && edges < search_cycles),
          $sformatf("det_en %b %0d edges after release, %s", det_en, edges, moment));
    check(done === (edges >= search_cycles), $sformatf("done %b %0d edges after release, %s", done, edges, moment));
    if (done !== 1'b1) begin
      check(code === SEARCH_CODE && dbl === 1'b1, $sformatf("code %0d dbl %b while busy, %s", code, dbl, moment));
    end else begin
      check(code === code_in && dbl === dbl_in,
            $sformatf("code %0d dbl %b against code_in %0d dbl_in %b after done, %s", code, dbl, code_in, dbl_in,
                      moment));
      check(trim === held_trim, $sformatf("trim %0d moved from %0d after done, %s", trim, held_trim, moment));
    end
  endfunction

  always @(clk_ref) begin
    #1;
    if (rst_n !== 1'bx) check_outputs("1 ns after a clk_ref edge");
  end

  // The comparator clock is gated by det_en while clk_ref is high, so det_en and trim may move
  // only while clk_ref is low, except by reset.
  always @(det_en or trim)
    if (rst_n === 1'b1 && clk_ref !== 1'b0)
      check(1'b0, $sformatf("det_en %b or trim %b moved while clk_ref was high", det_en, trim));

  always @(posedge done) begin
    int result;
    result = int'(trim);
    held_trim = trim;
    searches++;
    check(edges == search_cycles, $sformatf("done after %0d cycles, expected %0d", edges, search_cycles));
    check(edges <= SEARCH_LIMIT, $sformatf("done after %0d cycles, more than %0d", edges, SEARCH_LIMIT));
    check(result == expected_trim, $sformatf("search ended on %0d, a correct search gives %0d", result, expected_trim));
    check(result >= best_trim - 1 && result <= best_trim + 1,
          $sformatf("search ended on %0d, more than one code from the exhaustive best %0d", result, best_trim));
  end

  // PLL WORD
  // The word moves off the clock edges, and each move is checked at once.
  int seed = 7;

  initial begin
    #3.3;
    forever begin
      code_in = 4'($random(seed));
      dbl_in  = 1'($random(seed));
      #0.001;
      if (rst_n !== 1'bx) check_outputs("just after a change of code_in");
      #7.249;
    end
  end

  // STEPS
  task automatic assert_reset(input string moment);
    rst_n = 1'b0;
    #0.001;
    check_outputs(moment);
  endtask

  // Reset is released while clk_ref is high, so the next falling edge is the first of the search.
  task automatic release_reset();
    @(posedge clk_ref);
    #5;
    rst_n = 1'b1;
  endtask

  task automatic run_search(input int hold_cycles);
    int ended = searches;
    repeat (SEARCH_LIMIT + 1) begin
      @(negedge clk_ref);
      if (searches > ended) break;
    end
    check(searches > ended, $sformatf("no done within %0d cycles", SEARCH_LIMIT + 1));

    // The bench drives cmp after done to show that the register holds whatever the comparator says.
    drive_cmp = 1'b1;
    repeat (hold_cycles) begin
      @(posedge clk_ref);
      #0.5 bench_cmp = 1'($random(seed));
    end
    drive_cmp = 1'b0;
  endtask

  // MAIN
  initial begin
    void'($value$plusargs("case=%s", case_name));
    search_cycles = dut.SETTLE_CYCLES + 3 * dut.TRIAL_CYCLES + 1;

    // Reset is asserted at time 0 because the model's ring starts at 1 ps, and an unknown code
    // reads a stage delay of 0 there, so the ring would loop without time moving.
    #0 assert_reset("at power-up reset");
    expected_trim = correct_search();
    best_trim = exhaustive_best();
    $display("case %s: correct search %0d, exhaustive best %0d, %0d cycles", case_name, expected_trim,
             best_trim, search_cycles);
    repeat (3) @(posedge clk_ref);

    release_reset();
    run_search(HOLD_CYCLES);

    // RESET DURING A SEARCH
    // A stop at every falling edge of the search up to done, alternately in the low and in the
    // high phase of clk_ref, each followed by a whole search.
    for (int stop = 1; stop <= search_cycles; stop++) begin
      assert_reset("at reset after a search");
      repeat (2) @(posedge clk_ref);
      release_reset();
      repeat (stop) @(negedge clk_ref);
      #((stop % 2) ? 4.0 : 13.0);
      assert_reset($sformatf("at reset %0d edges into a search", stop));
      repeat (2) @(posedge clk_ref);
      release_reset();
      run_search(4);
    end

    check(searches == search_cycles + 2, $sformatf("%0d searches ended, expected %0d", searches, search_cycles + 2));
    $display("trim_logic_tb: case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
