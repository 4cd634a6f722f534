`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF = 31.25;
  localparam int SEGMENTS = 8;
  localparam int SHOWN = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        cal_en = 1'b0;
  logic        decision = 1'b0;
  logic [10:0] trial_p, trial_n, raw;
  logic        sample, track, compare_en, valid;
  logic [11:0] dout;
  logic [2:0]  dither;

  anidi_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .pd        (pd),
      .cal_en    (cal_en),
      .decision  (decision),
      .trial_p   (trial_p),
      .trial_n   (trial_n),
      .sample    (sample),
      .track     (track),
      .compare_en(compare_en),
      .valid     (valid),
      .dout      (dout),
      .raw       (raw),
      .dither    (dither)
  );

  // stimulus: one line a conversion, with an optional power-down before its frame completes
  integer stimulus_file, expected_file, status;
  integer conversions_total;
  integer code, code_cal_en, code_segment, pd_edge, pd_before, pd_stop_ns, pd_after;
  integer played = 0;
  integer presented = 0;
  integer edges = 0;
  integer frame_start = 0;
  integer valid_due = -1;
  integer due_index = 0;
  integer due_segment = 0;
  integer shown = 0;
  logic   pd_pending = 1'b0;
  logic   finished = 1'b0;
  integer checked[SEGMENTS];
  integer failures[SEGMENTS];
  integer last_valid_edge = 0;
  integer power_downs = 0;
  integer dropped = 0;
  integer counted = -1;

  // a conversion counts once, however many of its checks fail
  function automatic void miss(input integer index, input integer segment, input string text);
    if (index != counted) begin
      failures[segment]++;
      counted = index;
    end
    if (shown < SHOWN) begin
      shown++;
      $display("miss: %s", text);
    end
  endfunction

  task automatic load(input integer index);
    if (index < conversions_total) begin
      status = $fscanf(stimulus_file, "%d %d %d %d %d %d %d\n", code, code_cal_en, code_segment, pd_edge, pd_before,
                       pd_stop_ns, pd_after);
      if (status != 7) begin
        $display("error: stimulus line %0d unreadable", index + 2);
        $fatal(1);
      end
      pd_pending = pd_edge >= 0;
    end else begin
      code = 0;
      pd_pending = 1'b0;
    end
  endtask

  // outputs of one conversion against the reference, at the edge after its last decision
  task automatic check_valid();
    integer expected_dout, expected_raw, expected_dither;
    integer expected_weight[4];
    logic   bad;
    string  text;
    if (valid_due >= 0 && edges == valid_due) begin
      status = $fscanf(expected_file, "%d %d %d %d %d %d %d\n", expected_dout, expected_raw, expected_dither,
                       expected_weight[0], expected_weight[1], expected_weight[2], expected_weight[3]);
      if (status != 7) begin
        $display("error: expected line %0d unreadable", due_index + 2);
        $fatal(1);
      end
      checked[due_segment]++;
      bad = valid !== 1'b1 || dout !== 12'(expected_dout) || raw !== 11'(expected_raw) ||
            dither !== 3'(expected_dither) || dut.estimator.weight7 !== 19'(expected_weight[0]) ||
            dut.estimator.weight8 !== 19'(expected_weight[1]) || dut.estimator.weight9 !== 19'(expected_weight[2]) ||
            dut.estimator.weight10 !== 19'(expected_weight[3]);
      if (bad) begin
        $sformat(text, "conversion %0d: valid %b dout %0d (%0d) raw %0d (%0d) dither %0d (%0d) weights %0d %0d %0d %0d (%0d %0d %0d %0d)",
                 due_index, valid, dout, expected_dout, raw, expected_raw, dither, expected_dither,
                 dut.estimator.weight7, dut.estimator.weight8, dut.estimator.weight9, dut.estimator.weight10,
                 expected_weight[0], expected_weight[1], expected_weight[2], expected_weight[3]);
        miss(due_index, due_segment, text);
      end
      valid_due = -1;
      last_valid_edge = edges;
      if (due_index == conversions_total - 1) finished = 1'b1;
    end else if (valid !== 1'b0) begin
      $sformat(text, "VALID %b at edge %0d with no conversion due", valid, edges);
      miss(played, code_segment, text);
    end
  endtask

  // the sequencer takes a decision at every falling edge while COMPARE_EN is high, d10 first
  task automatic after_fall();
    check_valid();
    if (presented == 11) begin
      valid_due   = edges + 1;
      due_index   = played;
      due_segment = code_segment;
      presented   = 0;
      frame_start = edges;
      played++;
      load(played);
    end
  endtask

  task automatic after_rise();
    if (compare_en && played < conversions_total) begin
      if (presented == 0) cal_en = code_cal_en[0];
      decision = code[10-presented];
      presented++;
    end else begin
      decision  = 1'b0;
      presented = 0;
    end
  endtask

  // falling edge, checks 1 ns later, and return 10 ns after the edge, where PD may change
  task automatic fall();
    clk = 1'b0;
    edges++;
    #1;
    after_fall();
    #9;
  endtask

  task automatic rise();
    #(HALF - 10.0);
    clk = 1'b1;
    #1;
    after_rise();
    #(HALF - 1.0);
  endtask

  task automatic power_down();
    pd = 1'b1;
    pd_pending = 1'b0;
    power_downs++;
    if (edges > frame_start) dropped++;
    repeat (pd_before) begin
      rise();
      fall();
    end
    if (pd_stop_ns > 0 && pd_after == 0) begin
      #(pd_stop_ns / 2);
      pd = 1'b0;
      #(pd_stop_ns - pd_stop_ns / 2);
    end else begin
      if (pd_stop_ns > 0) #(pd_stop_ns);
      repeat (pd_after) begin
        rise();
        fall();
      end
      pd = 1'b0;
    end
  endtask

  string  stimulus_path, expected_path;
  integer final_weight[4];

  initial begin
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      checked[segment]  = 0;
      failures[segment] = 0;
    end
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("expected=%s", expected_path)) begin
      $display("error: +stimulus= and +expected= are needed");
      $fatal(1);
    end
    stimulus_file = $fopen(stimulus_path, "r");
    expected_file = $fopen(expected_path, "r");
    if (stimulus_file == 0 || expected_file == 0) begin
      $display("error: cannot open %s or %s", stimulus_path, expected_path);
      $fatal(1);
    end
    status = $fscanf(stimulus_file, "conversions %d\n", conversions_total);
    if (status != 1 || $fscanf(expected_file, "weights %d %d %d %d\n", final_weight[0], final_weight[1],
                               final_weight[2], final_weight[3]) != 4) begin
      $display("error: stimulus or expected file has no header");
      $fatal(1);
    end
    load(0);

    // reset with the clock running, released away from the falling edge
    repeat (3) begin
      fall();
      rise();
    end
    fall();
    rst_n = 1'b1;
    frame_start = edges;
    rise();

    while (!finished || edges < last_valid_edge + 8) begin
      fall();
      if (pd_pending && edges - frame_start == pd_edge) power_down();
      rise();
      if (edges > 40 * (conversions_total + 16) + 1000000) begin
        $display("error: conversions stopped at %0d of %0d", played, conversions_total);
        break;
      end
    end

    // weights after the last update count against the last conversion
    if (dut.estimator.weight7 !== 19'(final_weight[0]) || dut.estimator.weight8 !== 19'(final_weight[1]) ||
        dut.estimator.weight9 !== 19'(final_weight[2]) || dut.estimator.weight10 !== 19'(final_weight[3]))
      miss(conversions_total - 1, due_segment, "final weights differ from the reference");

    for (int segment = 0; segment < SEGMENTS; segment++)
      if (checked[segment] > 0 || failures[segment] > 0)
        $display("segment %0d conversions %0d failures %0d", segment, checked[segment], failures[segment]);
    $display("power downs %0d dropped %0d", power_downs, dropped);
    $display("done at %0t", $time);
    $finish;
  end

endmodule
