// d_cosim wrapper with one input and one output vector, because Verilator reorders ports.
// the ngspice shim builds its bit masks as int, so a vector stays within 32 bits, and the
// raw code is read from trial_p while VALID is high.
module anidi_cosim (
    input  logic [3:0]  in_vec,
    output logic [28:0] out_vec
);

  logic        clk, rst_n, pd, decision;
  logic [15:0] lfsr_state;
  logic        lfsr_step;
  logic [10:0] trial_p, trial_n, raw;
  logic [2:0]  raw_dither;
  logic        sample, track, compare_en, valid;

  assign {decision, pd, rst_n, clk} = in_vec;

  lfsr16 dither_source (
      .clk  (clk),
      .rst_n(rst_n),
      .step (lfsr_step),
      .state(lfsr_state)
  );

  sar_sequencer sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .pd        (pd),
      .decision  (decision),
      .dither    ({lfsr_state[15], lfsr_state[10], lfsr_state[5]}),
      .trial_p   (trial_p),
      .trial_n   (trial_n),
      .sample    (sample),
      .track     (track),
      .compare_en(compare_en),
      .valid     (valid),
      .raw       (raw),
      .raw_dither(raw_dither),
      .lfsr_step (lfsr_step)
  );

  assign out_vec = {trial_p, trial_n, sample, track, compare_en, valid, raw_dither};

endmodule
