module lfsr16 #(
    parameter logic [15:0] SEED = 16'hace1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        step,
    output logic [15:0] state
);

  // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form
  logic feedback;
  assign feedback = state[15] ^ state[13] ^ state[12] ^ state[10];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) state <= SEED;
    else if (step) state <= {state[14:0], feedback};
  end

endmodule
