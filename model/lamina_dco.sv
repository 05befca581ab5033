// Real-number timed model of the lamina-clock oscillator macro.
`timescale 1ps / 1fs

module lamina_dco (
    input  logic [3:0] code,
    input  logic       dbl,
    input  logic [2:0] trim,
    input  logic       det_en,
    input  logic       clk_ref,
    output logic       clk_out,
    output logic       cmp
);

  localparam int CODES = 16;
  localparam int TRIMS = 8;

  // PARAMETERS
  // Read at time 0 from the table named by +lamina_table=FILE, one figure a line:
  //   stage_ps CODE PS              ring stage delay at each ring code
  //   duty_pct TRIM HALF PERCENT    doubled duty at code 8, half leg off (0) or on (1)
  //   det_offset_pct PERCENT        duty above 50% at which the detector's decision turns to 1
  real stage_ps[CODES];
  real duty_pct[TRIMS][2];
  real det_offset_pct = 0.0;

  function automatic void read_table(input string path);
    int    file, index, half, count;
    string key;
    real   value;
    bit    seen_stage[CODES];
    bit    seen_duty[TRIMS][2];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lamina_dco: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key == "stage_ps") begin
        if ($fscanf(file, "%d %f", index, value) != 2 || index < 0 || index >= CODES)
          $fatal(1, "lamina_dco: bad stage_ps line in %s", path);
        stage_ps[index]   = value;
        seen_stage[index] = 1'b1;
      end else if (key == "duty_pct") begin
        if ($fscanf(file, "%d %d %f", index, half, value) != 3 || index < 0 || index >= TRIMS || half < 0 || half > 1)
          $fatal(1, "lamina_dco: bad duty_pct line in %s", path);
        duty_pct[index][half]  = value;
        seen_duty[index][half] = 1'b1;
      end else if (key == "det_offset_pct") begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "lamina_dco: bad det_offset_pct line in %s", path);
        det_offset_pct = value;
      end else begin
        $fatal(1, "lamina_dco: unknown figure %s in %s", key, path);
      end
    end
    $fclose(file);

    foreach (seen_stage[c]) if (!seen_stage[c]) $fatal(1, "lamina_dco: %s lacks stage_ps %0d", path, c);
    foreach (seen_duty[t, h]) if (!seen_duty[t][h]) $fatal(1, "lamina_dco: %s lacks duty_pct %0d %0d", path, t, h);
    foreach (stage_ps[c]) if (stage_ps[c] <= 0.0) $fatal(1, "lamina_dco: stage_ps %0d is not positive", c);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("lamina_table=%s", path)) $fatal(1, "lamina_dco: no +lamina_table=FILE");
    read_table(path);
  end

  // EQUATIONS
  // Ring period T = 6 t_s. The tracking delay is t_d = beta * 2 t_s, and the doubled duty is
  // 2 t_d / T = 2 beta / 3, so the duty measured at code 8 gives beta = 1.5 duty. The half leg
  // is on whenever the detector is off.
  function automatic real stage_delay(input logic [3:0] ring_code);
    return stage_ps[ring_code];
  endfunction

  function automatic real tracking_ratio(input logic [2:0] trim_code, input logic half_leg);
    return 1.5 * duty_pct[trim_code][half_leg] / 100.0;
  endfunction

  function automatic real tracking_delay(input logic [3:0] ring_code, input logic [2:0] trim_code,
                                         input logic half_leg);
    return tracking_ratio(trim_code, half_leg) * 2.0 * stage_delay(ring_code);
  endfunction

  // RING
  // Every edge of the ring clock comes three stage delays after the last, at the code it sees then.
  // The ring holds while the code is unknown, because an unknown code reads a zero delay and would
  // loop at one instant.
  logic ring = 1'b0;
  logic doubled = 1'b0;
  logic sel = 1'b0;

  initial begin
    #1;
    forever begin
      if ($isunknown(code)) wait (!$isunknown(code));
      #(3.0 * stage_delay(code));
      ring = ~ring;
    end
  end

  // DOUBLER
  // Each ring edge starts a doubled pulse that lasts t_d. The mode changes on a falling ring
  // edge, while the doubler's tracking input is high.
  always @(ring) begin
    doubled = 1'b1;
    doubled <= #(tracking_delay(code, trim, !det_en)) 1'b0;
  end

  always @(negedge ring) sel <= dbl;

  assign clk_out = sel ? doubled : ring;

  // DETECTOR
  // The filters see the duty averaged over the whole cycles of clk_out since the last falling
  // edge of clk_ref, where the trim logic moves the trim. The comparator decides on the rising
  // edge of the gated reference and its latch holds the decision.
  real  rise_time = -1.0;
  real  high_time = 0.0;
  real  high_sum = 0.0;
  real  period_sum = 0.0;

  always @(posedge clk_out) begin
    if (rise_time >= 0.0) begin
      high_sum   += high_time;
      period_sum += $realtime - rise_time;
    end
    rise_time = $realtime;
  end

  always @(negedge clk_out) if (rise_time >= 0.0) high_time = $realtime - rise_time;

  always @(negedge clk_ref) begin
    high_sum   = 0.0;
    period_sum = 0.0;
  end

  initial cmp = 1'b0;

  always @(posedge clk_ref) begin
    if (det_en && period_sum > 0.0) cmp <= (100.0 * high_sum / period_sum) > (50.0 + det_offset_pct);
  end

endmodule
