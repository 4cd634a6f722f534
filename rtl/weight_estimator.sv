module weight_estimator #(
    parameter int WEIGHT0 = 256,
    parameter int WEIGHT1 = 512,
    parameter int WEIGHT2 = 1024,
    parameter int WEIGHT3 = 2048,
    parameter int WEIGHT4 = 4096,
    parameter int WEIGHT5 = 8192,
    parameter int WEIGHT6 = 8192,
    parameter int WEIGHT7 = 16384,
    parameter int WEIGHT8 = 32768,
    parameter int WEIGHT9 = 65536,
    parameter int WEIGHT10 = 122880,
    parameter int WINDOW_BITS = 8,
    parameter int FLAT_LIMIT = 68,
    parameter int DIFFERENCE_BITS = 9,
    parameter int FLAT_BITS = 9,
    parameter int JUMP_BITS = 13,
    parameter int WEIGHT_BITS = 19
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          valid,
    input  logic                          cal_en,
    input  logic [10:0]                   raw,
    // only d2 sorts the codes into their two classes
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [2:0]                    dither,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic signed [WEIGHT_BITS-1:0] weight7,
    output logic signed [WEIGHT_BITS-1:0] weight8,
    output logic signed [WEIGHT_BITS-1:0] weight9,
    output logic signed [WEIGHT_BITS-1:0] weight10
);

  localparam int ONE = 256;
  localparam int WINDOW = 1 << WINDOW_BITS;
  localparam int DIFFERENCE_MAX = (1 << (DIFFERENCE_BITS - 1)) - 1;
  localparam int FLAT_MAX = (1 << FLAT_BITS) - 1;
  localparam int TARGET_SHIFT = 9 - WINDOW_BITS;
  localparam int WIDE = JUMP_BITS + 2;

  // each weight is its jump plus the bits below the transition less the trial offset
  localparam int BASE = ONE + WEIGHT6 + WEIGHT5 + WEIGHT3 + WEIGHT2 + WEIGHT1 + WEIGHT0 - WEIGHT4;
  localparam int BASE10 = ONE + WEIGHT6 + WEIGHT4 + WEIGHT3 + WEIGHT2 + WEIGHT1 + WEIGHT0 - WEIGHT5;
  localparam int START7 = WEIGHT7 - BASE;
  localparam int START8 = WEIGHT8 - WEIGHT7 - BASE;
  localparam int START9 = WEIGHT9 - WEIGHT8 - WEIGHT7 - BASE;
  localparam int START10 = WEIGHT10 - WEIGHT9 - WEIGHT8 - WEIGHT7 - BASE10;

  // a jump only moves toward its target, so one that starts in range stays there
  localparam int JUMP_LIMIT = 1 << (JUMP_BITS - 1);
  if (START7 <= -JUMP_LIMIT || START7 >= JUMP_LIMIT || START8 <= -JUMP_LIMIT || START8 >= JUMP_LIMIT ||
      START9 <= -JUMP_LIMIT || START9 >= JUMP_LIMIT || START10 <= -JUMP_LIMIT || START10 >= JUMP_LIMIT ||
      ((DIFFERENCE_MAX + 1) << TARGET_SHIFT) >= JUMP_LIMIT) begin : jump_range
    $error("weight_estimator: jumps do not fit JUMP_BITS");
  end
  if (WEIGHT10 + 8 * JUMP_LIMIT >= (1 << (WEIGHT_BITS - 1))) begin : weight_range
    $error("weight_estimator: weights do not fit WEIGHT_BITS");
  end
  if (WINDOW_BITS < 1 || WINDOW_BITS > 9 || FLAT_MAX < WINDOW + FLAT_LIMIT) begin : window_range
    $error("weight_estimator: window, flatness limit and counter widths disagree");
  end

  function automatic logic flat(input logic [FLAT_BITS-1:0] count);
    flat = count >= FLAT_BITS'(WINDOW - FLAT_LIMIT) && count <= FLAT_BITS'(WINDOW + FLAT_LIMIT);
  endfunction

  // conversion held for the update, which takes the four periods after valid
  logic        updating;
  logic [1:0]  step;
  logic [10:0] code;
  logic        upper_class;
  logic        calibrating;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      updating    <= 1'b0;
      step        <= 2'd0;
      code        <= '0;
      upper_class <= 1'b0;
      calibrating <= 1'b0;
    end else if (valid) begin
      updating    <= 1'b1;
      step        <= 2'd0;
      code        <= raw;
      upper_class <= dither[2];
      calibrating <= cal_en;
    end else if (updating) begin
      step     <= step + 2'd1;
      updating <= step != 2'd3;
    end
  end

  // state of the bit in turn, d7 first
  logic [4*DIFFERENCE_BITS-1:0]      difference_bus;
  logic [3:0]                        saturated_bus;
  logic [4*WINDOW_BITS-1:0]          n1_bus;
  logic [4*FLAT_BITS-1:0]            high_bus;
  logic [4*FLAT_BITS-1:0]            low_bus;
  logic [4*JUMP_BITS-1:0]            jump_bus;
  logic [4*WEIGHT_BITS-1:0]          weight_bus;
  logic signed [DIFFERENCE_BITS-1:0] difference;
  logic                              saturated;
  logic [WINDOW_BITS-1:0]            n1_count;
  logic [FLAT_BITS-1:0]              high_count;
  logic [FLAT_BITS-1:0]              low_count;
  logic signed [JUMP_BITS-1:0]       jump;

  assign difference = $signed(difference_bus[step*DIFFERENCE_BITS+:DIFFERENCE_BITS]);
  assign saturated  = saturated_bus[step];
  assign n1_count   = n1_bus[step*WINDOW_BITS+:WINDOW_BITS];
  assign high_count = high_bus[step*FLAT_BITS+:FLAT_BITS];
  assign low_count  = low_bus[step*FLAT_BITS+:FLAT_BITS];
  assign jump       = $signed(jump_bus[step*JUMP_BITS+:JUMP_BITS]);

  // position of the code from the transition of the bit in turn, in nominal LSB. d6 is a
  // second 32 and d7 up count from 64. d10 is tried with d5 as its offset, the others with d4.
  logic [9:0]         lower;
  logic [9:0]         transition;
  logic signed [10:0] offset;

  assign lower = (step == 2'd0 ? {4'd0, code[5:0]} :
                  step == 2'd1 ? {3'd0, code[7], code[5:0]} :
                  step == 2'd2 ? {2'd0, code[8:7], code[5:0]} : {1'd0, code[9:7], code[5:0]}) +
                 {4'd0, code[6], 5'd0};
  assign transition = step == 2'd0 ? (code[7] ? 10'd16 : 10'd80) :
                      step == 2'd1 ? (code[8] ? 10'd16 : 10'd144) :
                      step == 2'd2 ? (code[9] ? 10'd16 : 10'd272) : (code[10] ? 10'd32 : 10'd512);
  assign offset = $signed({1'b0, lower}) - $signed({1'b0, transition});

  // bins of the two dither classes around the transition
  logic n0, n1, flat_high, flat_low;

  assign n0        = !upper_class && (offset == -11'sd1 || offset == 11'sd0);
  assign n1        = upper_class && (offset == 11'sd1 || offset == 11'sd2);
  assign flat_high = upper_class && (offset == 11'sd3 || offset == 11'sd4);
  assign flat_low  = !upper_class && (offset == -11'sd3 || offset == -11'sd2);

  // N0 - N1 holds at its ends and marks the window saturated
  logic signed [DIFFERENCE_BITS-1:0] difference_next;
  logic                              saturated_next;

  always_comb begin
    difference_next = difference;
    saturated_next  = saturated;
    if (n0) begin
      if (difference == DIFFERENCE_BITS'(DIFFERENCE_MAX)) saturated_next = 1'b1;
      else difference_next = difference + DIFFERENCE_BITS'(1);
    end else if (n1) begin
      if (difference == DIFFERENCE_BITS'(-DIFFERENCE_MAX - 1)) saturated_next = 1'b1;
      else difference_next = difference - DIFFERENCE_BITS'(1);
    end
  end

  logic [FLAT_BITS-1:0] high_next, low_next;
  logic                 closing, accepted;

  assign high_next = high_count + FLAT_BITS'(flat_high && high_count != FLAT_BITS'(FLAT_MAX));
  assign low_next  = low_count + FLAT_BITS'(flat_low && low_count != FLAT_BITS'(FLAT_MAX));
  assign closing   = n1 && n1_count == WINDOW_BITS'(WINDOW - 1);
  // the conversion that closes a window lies in N1, so it adds to neither flatness count
  assign accepted  = closing && !saturated_next && flat(high_count) && flat(low_count);

  // an accepted window moves the jump by an eighth of its distance to the count, clamped to
  // NBW / 2 before the eighth is taken
  logic signed [WIDE-1:0]        target, error, clamped;
  logic signed [JUMP_BITS-1:0]   jump_next;
  logic signed [WEIGHT_BITS-1:0] lower_sum;
  logic signed [WEIGHT_BITS-1:0] weight_next;

  assign target      = WIDE'(difference_next) <<< TARGET_SHIFT;
  assign error       = target - WIDE'(jump);
  assign clamped     = error > WIDE'(ONE) ? WIDE'(ONE) : error < -WIDE'(ONE) ? -WIDE'(ONE) : error;
  assign jump_next   = calibrating && accepted ? jump + JUMP_BITS'(clamped >>> 3) : jump;
  assign weight_next = WEIGHT_BITS'(jump_next) + (step == 2'd3 ? WEIGHT_BITS'(BASE10) : WEIGHT_BITS'(BASE)) +
                       (step == 2'd0 ? '0 : lower_sum);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) lower_sum <= '0;
    else if (updating) lower_sum <= weight_next + (step == 2'd0 ? '0 : lower_sum);
  end

  for (genvar index = 0; index < 4; index++) begin : calibrated
    localparam int START = index == 0 ? START7 : index == 1 ? START8 : index == 2 ? START9 : START10;
    localparam int FIXED = index == 0 ? WEIGHT7 : index == 1 ? WEIGHT8 : index == 2 ? WEIGHT9 : WEIGHT10;

    logic signed [DIFFERENCE_BITS-1:0] bit_difference;
    logic                              bit_saturated;
    logic [WINDOW_BITS-1:0]            bit_n1;
    logic [FLAT_BITS-1:0]              bit_high, bit_low;
    logic signed [JUMP_BITS-1:0]       bit_jump;
    logic signed [WEIGHT_BITS-1:0]     bit_weight;

    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        bit_difference <= '0;
        bit_saturated  <= 1'b0;
        bit_n1         <= '0;
        bit_high       <= '0;
        bit_low        <= '0;
        bit_jump       <= JUMP_BITS'(START);
        bit_weight     <= WEIGHT_BITS'(FIXED);
      end else if (updating && step == 2'(index)) begin
        if (!calibrating || closing) begin
          bit_difference <= '0;
          bit_saturated  <= 1'b0;
          bit_n1         <= '0;
          bit_high       <= '0;
          bit_low        <= '0;
        end else begin
          bit_difference <= difference_next;
          bit_saturated  <= saturated_next;
          bit_n1         <= n1_count + WINDOW_BITS'(n1);
          bit_high       <= high_next;
          bit_low        <= low_next;
        end
        bit_jump   <= jump_next;
        bit_weight <= weight_next;
      end
    end

    assign difference_bus[index*DIFFERENCE_BITS+:DIFFERENCE_BITS] = bit_difference;
    assign saturated_bus[index]                                   = bit_saturated;
    assign n1_bus[index*WINDOW_BITS+:WINDOW_BITS]                 = bit_n1;
    assign high_bus[index*FLAT_BITS+:FLAT_BITS]                   = bit_high;
    assign low_bus[index*FLAT_BITS+:FLAT_BITS]                    = bit_low;
    assign jump_bus[index*JUMP_BITS+:JUMP_BITS]                   = bit_jump;
    assign weight_bus[index*WEIGHT_BITS+:WEIGHT_BITS]             = bit_weight;
  end

  assign weight7  = $signed(weight_bus[0*WEIGHT_BITS+:WEIGHT_BITS]);
  assign weight8  = $signed(weight_bus[1*WEIGHT_BITS+:WEIGHT_BITS]);
  assign weight9  = $signed(weight_bus[2*WEIGHT_BITS+:WEIGHT_BITS]);
  assign weight10 = $signed(weight_bus[3*WEIGHT_BITS+:WEIGHT_BITS]);

endmodule
