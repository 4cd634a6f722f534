`timescale 1ns / 1ps

module sequencer_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        decision;
  logic [28:0] out_vec;
  logic [10:0] trial_p, trial_n, raw;
  logic [2:0]  raw_dither;
  logic        sample, track, compare_en, valid;

  anidi_cosim dut (
      .in_vec ({decision, pd, rst_n, clk}),
      .out_vec(out_vec)
  );

  assign {trial_p, trial_n, sample, track, compare_en, valid, raw_dither} = out_vec;
  assign raw = dut.raw;


  always #31.25 clk = ~clk;

  // ideal array sampled on the bottom plates, in units of VREF times one LSB weight. A set
  // bit puts its plate at VREF, d10 to d5 take the input while tracking, and the top plates
  // hold their charge from the fall of track.
  real weight[11] = '{1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 480};
  real vin_lsb;
  real top_p, top_n, held_p, held_n, held_vin;
  integer failures = 0;
  integer conversions = 0;
  integer max_error_x4 = 0;
  integer codes_before;
  logic [10:0] frozen;

  function automatic real plates(input logic [10:0] bits, input real input_level);
    real sum = 0.0;
    for (int i = 0; i < 11; i++)
      if (i >= 5 && sample) sum += weight[i] * input_level;
      else if (bits[i]) sum += weight[i];
    return sum;
  endfunction

  // plate levels of the input, VREF / 2 plus or minus the differential input over 992 LSB
  function automatic real level(input real lsb);
    return 0.5 + lsb / 992.0;
  endfunction

  always @(negedge track) begin
    held_vin = vin_lsb;
    held_p = plates(trial_p, level(vin_lsb));
    held_n = plates(trial_n, level(-vin_lsb));
  end

  always @(posedge clk) begin
    top_p = plates(trial_p, level(held_vin)) - held_p;
    top_n = plates(trial_n, level(-held_vin)) - held_n;
    decision = compare_en ? (top_p < top_n) : 1'bx;
  end

  // the trial register holds the start code while the input is tracked
  always @(posedge clk)
    if (sample && (trial_p[10:3] !== 8'b1000_0111 || trial_n[4:0] !== 5'b11111)) begin
      failures++;
      $display("miss: plates off the start code while tracking (P %b, N %b)", trial_p, trial_n);
    end

  // the input switches open at least one half period after the top switches
  realtime track_fell;
  always @(negedge track) track_fell = $realtime;
  always @(negedge sample)
    if (rst_n && !pd && (track !== 1'b0 || $realtime - track_fell < 30.0)) begin
      failures++;
      $display("miss: the input switches opened %0.2f ns after the top switches", $realtime - track_fell);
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

  // a zero input lands on code 508 plus half the dither
  always @(posedge valid) begin
    expected_x4 = integer'($floor((held_vin + 508.0) * 4.0)) + 2 * raw_dither;
    error_x4 = code_of(raw) * 4 - expected_x4;
    conversions++;
    if (error_x4 < 0) error_x4 = -error_x4;
    if (error_x4 > max_error_x4) max_error_x4 = error_x4;
    if (error_x4 > 4 && held_vin > -507 && held_vin < 511) begin
      failures++;
      $display("miss: input %0.2f LSB dither %0d code %0d", held_vin, raw_dither, code_of(raw));
    end
  end

  initial begin
    vin_lsb = 0.0;
    #1 rst_n = 1'b0;
    #49;
    if (track !== 1'b1 || sample !== 1'b0 || compare_en !== 1'b0) begin
      failures++;
      $display("miss: in reset the top plates are not clamped or the input switches are closed");
    end
    #50 rst_n = 1'b1;

    // ramp across the range, several conversions a step
    for (int step = -512; step <= 516; step += 7) begin
      vin_lsb = step + 0.3;
      repeat (16) @(negedge clk);
    end

    // power-down mid-frame with the clock stopped, then release
    vin_lsb = -400.3;
    repeat (40) @(negedge clk);
    repeat (7) @(negedge clk);
    #5 pd = 1'b1;
    #1;
    if (sample !== 1'b0 || track !== 1'b1 || compare_en !== 1'b0) begin
      failures++;
      $display("miss: power-down did not open the input, clamp the top plates and stop comparing at once");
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
