`timescale 1ns / 1ps

module sequencer_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        decision;
  logic [28:0] out_vec;
  logic [10:0] trial_p, trial_n, raw;
  logic [2:0]  raw_dither;
  logic        sample, sample_b, compare_en, valid;

  anidi_cosim dut (
      .in_vec ({decision, pd, rst_n, clk}),
      .out_vec(out_vec)
  );

  assign {trial_p, trial_n, sample, sample_b, compare_en, valid, raw_dither} = out_vec;
  assign raw = dut.raw;


  always #31.25 clk = ~clk;

  // ideal array: a set P bit pulls top_p down and a set N bit pulls top_n down by w / 2 LSB
  real weight[11] = '{1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 480};
  real vin_lsb;
  real top_p, top_n, held_p, held_n, held_vin;
  integer failures = 0;
  integer conversions = 0;
  integer max_error_x4 = 0;
  integer codes_before;
  logic [10:0] frozen;

  function automatic real plates(input logic [10:0] bits);
    real sum = 0.0;
    for (int i = 0; i < 11; i++) if (bits[i]) sum += weight[i] / 2.0;
    return sum;
  endfunction

  always @(negedge sample) begin
    held_vin = vin_lsb;
    held_p = plates(trial_p);
    held_n = plates(trial_n);
  end

  always @(posedge clk) begin
    top_p = held_vin / 2.0 - (plates(trial_p) - held_p);
    top_n = -held_vin / 2.0 - (plates(trial_n) - held_n);
    decision = compare_en ? (top_p > top_n) : 1'bx;
  end

  function automatic integer code_of(input logic [10:0] bits);
    real sum = 0.0;
    for (int i = 0; i < 11; i++) if (bits[i]) sum += weight[i];
    return integer'(sum);
  endfunction

  // every code against the input plus its dither, in quarter LSB
  integer expected_x4, error_x4;

  // the wrapper carries no raw code: it equals trial_p while VALID is high
  always @(posedge clk)
    if (valid && trial_p !== dut.raw) begin
      failures++;
      $display("miss: trial_p %b differs from the raw code %b under VALID", trial_p, dut.raw);
    end

  always @(posedge valid) begin
    expected_x4 = integer'($floor((held_vin + 512.0) * 4.0)) + 2 * raw_dither;
    error_x4 = code_of(raw) * 4 - expected_x4;
    conversions++;
    if (error_x4 < 0) error_x4 = -error_x4;
    if (error_x4 > max_error_x4) max_error_x4 = error_x4;
    if (error_x4 > 4 && held_vin > -508 && held_vin < 507) begin
      failures++;
      $display("miss: input %0.2f LSB dither %0d code %0d", held_vin, raw_dither, code_of(raw));
    end
  end

  initial begin
    vin_lsb = 0.0;
    #1 rst_n = 1'b0;
    #49;
    if (sample !== 1'b1 || compare_en !== 1'b0) begin
      failures++;
      $display("miss: the switches are not closed in reset");
    end
    #50 rst_n = 1'b1;

    // ramp across the range, several conversions a step
    for (int step = -500; step <= 500; step += 7) begin
      vin_lsb = step + 0.3;
      repeat (16) @(negedge clk);
    end

    // power-down mid-frame with the clock stopped, then release
    vin_lsb = -400.3;
    repeat (40) @(negedge clk);
    repeat (7) @(negedge clk);
    #5 pd = 1'b1;
    #1;
    if (sample !== 1'b0 || compare_en !== 1'b0) begin
      failures++;
      $display("miss: power-down did not stop sampling and comparing at once");
    end
    begin
      frozen = trial_p;
      vin_lsb = 400.6;
      #2000;
      if (trial_p !== frozen) begin
        failures++;
        $display("miss: bottom plates moved in power-down");
      end
    end
    pd = 1'b0;
    begin
      codes_before = conversions;
      repeat (20) @(negedge clk);
      if (conversions != codes_before + 1) begin
        failures++;
        $display("miss: %0d codes within 20 periods of release", conversions - codes_before);
      end
    end

    $display("conversions %0d, largest error %0.2f LSB", conversions, max_error_x4 / 4.0);
    if (failures == 0) $display("PASS");
    else $display("FAIL %0d", failures);
    $finish;
  end

endmodule
