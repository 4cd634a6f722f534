module output_adder #(
    parameter int WEIGHT0 = 256,
    parameter int WEIGHT1 = 512,
    parameter int WEIGHT2 = 1024,
    parameter int WEIGHT3 = 2048,
    parameter int WEIGHT4 = 4096,
    parameter int WEIGHT5 = 8192,
    parameter int WEIGHT6 = 8192,
    parameter int DITHER_WEIGHT0 = 128,
    parameter int DITHER_WEIGHT1 = 256,
    parameter int DITHER_WEIGHT2 = 512,
    parameter int WEIGHT_BITS = 19
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          valid,
    input  logic [10:0]                   raw,
    input  logic [2:0]                    dither,
    input  logic signed [WEIGHT_BITS-1:0] weight7,
    input  logic signed [WEIGHT_BITS-1:0] weight8,
    input  logic signed [WEIGHT_BITS-1:0] weight9,
    input  logic signed [WEIGHT_BITS-1:0] weight10,
    output logic [11:0]                   dout,
    output logic                          dout_valid,
    output logic [10:0]                   dout_raw,
    output logic [2:0]                    dout_dither
);

  localparam int SUM_BITS = WEIGHT_BITS + 2;
  localparam int ONE = 256;
  localparam int OFFSET = 12 * ONE;
  localparam int DOUT_MAX = 4092;

  logic signed [SUM_BITS-1:0] fixed_sum;
  logic signed [SUM_BITS-1:0] calibrated_sum;
  logic signed [SUM_BITS-1:0] shifted;
  logic signed [SUM_BITS-1:0] scaled;
  logic signed [SUM_BITS-1:0] quarter;
  logic [11:0]                code;

  function automatic logic signed [SUM_BITS-1:0] term(input logic set, input logic signed [SUM_BITS-1:0] weight);
    term = set ? weight : '0;
  endfunction

  // d0 to d6 and the dither are fixed weights, d7 to d10 the learned ones
  assign fixed_sum = term(raw[0], SUM_BITS'(WEIGHT0)) + term(raw[1], SUM_BITS'(WEIGHT1)) +
                     term(raw[2], SUM_BITS'(WEIGHT2)) + term(raw[3], SUM_BITS'(WEIGHT3)) +
                     term(raw[4], SUM_BITS'(WEIGHT4)) + term(raw[5], SUM_BITS'(WEIGHT5)) +
                     term(raw[6], SUM_BITS'(WEIGHT6)) - term(dither[0], SUM_BITS'(DITHER_WEIGHT0)) -
                     term(dither[1], SUM_BITS'(DITHER_WEIGHT1)) - term(dither[2], SUM_BITS'(DITHER_WEIGHT2));
  assign calibrated_sum = term(raw[7], SUM_BITS'(weight7)) + term(raw[8], SUM_BITS'(weight8)) +
                          term(raw[9], SUM_BITS'(weight9)) + term(raw[10], SUM_BITS'(weight10));

  // 1023 / 992 = 1 + 1 / 32, then rounded to quarter LSB
  assign shifted = fixed_sum + calibrated_sum - SUM_BITS'(OFFSET);
  assign scaled  = shifted + (shifted >>> 5) + SUM_BITS'(32);
  assign quarter = scaled >>> 6;
  assign code    = quarter < 0 ? 12'd0 : quarter > SUM_BITS'(DOUT_MAX) ? 12'(DOUT_MAX) : quarter[11:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout        <= '0;
      dout_valid  <= 1'b0;
      dout_raw    <= '0;
      dout_dither <= '0;
    end else begin
      dout_valid <= valid;
      if (valid) begin
        dout        <= code;
        dout_raw    <= raw;
        dout_dither <= dither;
      end
    end
  end

endmodule
