`include "anidi_weights.svh"

module anidi_logic #(
    parameter int WEIGHT0 = `ANIDI_WEIGHT0,
    parameter int WEIGHT1 = `ANIDI_WEIGHT1,
    parameter int WEIGHT2 = `ANIDI_WEIGHT2,
    parameter int WEIGHT3 = `ANIDI_WEIGHT3,
    parameter int WEIGHT4 = `ANIDI_WEIGHT4,
    parameter int WEIGHT5 = `ANIDI_WEIGHT5,
    parameter int WEIGHT6 = `ANIDI_WEIGHT6,
    parameter int WEIGHT7 = `ANIDI_WEIGHT7,
    parameter int WEIGHT8 = `ANIDI_WEIGHT8,
    parameter int WEIGHT9 = `ANIDI_WEIGHT9,
    parameter int WEIGHT10 = `ANIDI_WEIGHT10,
    parameter int DITHER_WEIGHT0 = `ANIDI_DITHER_WEIGHT0,
    parameter int DITHER_WEIGHT1 = `ANIDI_DITHER_WEIGHT1,
    parameter int DITHER_WEIGHT2 = `ANIDI_DITHER_WEIGHT2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_en,
    input  logic        decision,
    output logic [10:0] trial_p,
    output logic [10:0] trial_n,
    output logic        sample,
    output logic        track,
    output logic        compare_en,
    output logic        valid,
    output logic [11:0] dout,
    output logic [10:0] raw,
    output logic [2:0]  dither
);

  localparam int WEIGHT_BITS = 19;

  // only bits 5, 10 and 15 of the LFSR feed the dither
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] lfsr_state;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        lfsr_step;
  logic        conversion_valid;
  logic [10:0] conversion_raw;
  logic [2:0]  conversion_dither;
  logic signed [WEIGHT_BITS-1:0] weight7, weight8, weight9, weight10;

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
      .valid     (conversion_valid),
      .raw       (conversion_raw),
      .raw_dither(conversion_dither),
      .lfsr_step (lfsr_step)
  );

  // the estimator updates after the adder has taken the weights of the same conversion
  weight_estimator #(
      .WEIGHT0    (WEIGHT0),
      .WEIGHT1    (WEIGHT1),
      .WEIGHT2    (WEIGHT2),
      .WEIGHT3    (WEIGHT3),
      .WEIGHT4    (WEIGHT4),
      .WEIGHT5    (WEIGHT5),
      .WEIGHT6    (WEIGHT6),
      .WEIGHT7    (WEIGHT7),
      .WEIGHT8    (WEIGHT8),
      .WEIGHT9    (WEIGHT9),
      .WEIGHT10   (WEIGHT10),
      .WEIGHT_BITS(WEIGHT_BITS)
  ) estimator (
      .clk     (clk),
      .rst_n   (rst_n),
      .valid   (conversion_valid),
      .cal_en  (cal_en),
      .raw     (conversion_raw),
      .dither  (conversion_dither),
      .weight7 (weight7),
      .weight8 (weight8),
      .weight9 (weight9),
      .weight10(weight10)
  );

  output_adder #(
      .WEIGHT0       (WEIGHT0),
      .WEIGHT1       (WEIGHT1),
      .WEIGHT2       (WEIGHT2),
      .WEIGHT3       (WEIGHT3),
      .WEIGHT4       (WEIGHT4),
      .WEIGHT5       (WEIGHT5),
      .WEIGHT6       (WEIGHT6),
      .DITHER_WEIGHT0(DITHER_WEIGHT0),
      .DITHER_WEIGHT1(DITHER_WEIGHT1),
      .DITHER_WEIGHT2(DITHER_WEIGHT2),
      .WEIGHT_BITS   (WEIGHT_BITS)
  ) adder (
      .clk        (clk),
      .rst_n      (rst_n),
      .valid      (conversion_valid),
      .raw        (conversion_raw),
      .dither     (conversion_dither),
      .weight7    (weight7),
      .weight8    (weight8),
      .weight9    (weight9),
      .weight10   (weight10),
      .dout       (dout),
      .dout_valid (valid),
      .dout_raw   (raw),
      .dout_dither(dither)
  );

endmodule
