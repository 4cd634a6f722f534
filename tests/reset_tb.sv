`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal_en = 1'b1;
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

  logic [51:0] outputs;
  logic [51:0] unknown = '0;
  integer      checks = 0;

  assign outputs = {trial_p, trial_n, sample, track, compare_en, valid, dout, raw, dither};

  task automatic check(input string when);
    logic [51:0] now;
    for (int index = 0; index < 52; index++) now[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
    checks++;
    if (now & ~unknown) $display("unknown after %s: %b", when, now);
    unknown = unknown | now;
  endtask

  function automatic integer ones(input logic [51:0] bits);
    ones = 0;
    for (int index = 0; index < 52; index++) ones += bits[index];
  endfunction

  initial begin
    // asynchronous reset with the clock stopped
    #5 rst_n = 1'b0;
    #5 check("reset with the clock stopped");

    // the clock running in reset, and the first frames after it
    repeat (4) begin
      #30.25 clk = 1'b1;
      #1 check("a rising edge in reset");
      #30.25 clk = 1'b0;
      #1 check("a falling edge in reset");
    end
    #10 rst_n = 1'b1;
    repeat (40) begin
      #20.25 clk = 1'b1;
      decision = ~decision;
      #1 check("a rising edge after reset");
      #30.25 clk = 1'b0;
      #1 check("a falling edge after reset");
      #10;
    end

    $display("checks %0d", checks);
    $display("unknown outputs %0d", ones(unknown));
    $finish;
  end

endmodule
