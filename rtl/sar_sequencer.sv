module sar_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        decision,
    input  logic [2:0]  dither,
    output logic [10:0] trial_p,
    output logic [10:0] trial_n,
    output logic        sample,
    output logic        track,
    output logic        compare_en,
    output logic        valid,
    output logic [10:0] raw,
    output logic [2:0]  raw_dither,
    output logic        lfsr_step
);

  localparam logic [3:0] CLAMP = 4'd0;
  localparam logic [3:0] TRACK = 4'd1;
  localparam logic [3:0] HOLD = 4'd3;
  localparam logic [3:0] SLOT = 4'd4;
  localparam logic [3:0] LAST = 4'd15;

  // trial of the first decision: d10 with half its redundancy (d5) as offset
  localparam logic [10:0] MIDSCALE = 11'b100_0010_0000;

  logic [3:0]  edge_index;
  logic [3:0]  next_index;
  logic [10:0] bits;
  logic        tracking;
  logic        sample_reg;
  logic        sample_late;
  logic        track_reg;
  logic        compare_reg;
  logic        halted;
  logic        pd_meta;

  // power-down and reset halt at once, and release takes two falling edges
  logic force_halt;
  assign force_halt = pd | ~rst_n;

  always_ff @(negedge clk or posedge force_halt) begin
    if (force_halt) begin
      pd_meta <= 1'b1;
      halted  <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      halted  <= pd_meta;
    end
  end

  // the input switches open on the rising edge after the top switches, so the sampling
  // instant is set by the top switches alone at every corner
  always_ff @(posedge clk or posedge force_halt) begin
    if (force_halt) sample_late <= 1'b0;
    else sample_late <= sample_reg;
  end

  assign next_index = edge_index + 4'd1;
  // halted, the top plates and LSB nodes are clamped and every bottom plate is driven
  assign track      = track_reg | halted;
  assign sample     = (sample_reg | sample_late) & ~halted;
  assign compare_en = compare_reg & ~halted;
  assign lfsr_step  = ~halted & (next_index == LAST);

  // the N array is the complement of the undithered P array, and its LSB plates track at VREF
  assign trial_p = bits;
  assign trial_n = {~bits[10:5], tracking ? 5'b11111 : ~bits[4:0]};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_index  <= LAST;
      bits        <= MIDSCALE;
      tracking    <= 1'b0;
      sample_reg  <= 1'b0;
      track_reg   <= 1'b1;
      compare_reg <= 1'b0;
      valid       <= 1'b0;
      raw         <= '0;
      raw_dither  <= '0;
    end else if (halted) begin
      // the frame is dropped and the bottom plates stay where they stand
      edge_index  <= LAST;
      sample_reg  <= 1'b0;
      track_reg   <= 1'b1;
      compare_reg <= 1'b0;
      valid       <= 1'b0;
    end else begin
      edge_index <= next_index;
      valid      <= 1'b0;

      // the top plates and LSB nodes are clamped one edge before the bottom plates leave the code
      case (next_index)
        CLAMP: track_reg <= 1'b1;
        TRACK: begin
          bits       <= {MIDSCALE[10:5], 2'b11, dither};
          tracking   <= 1'b1;
          sample_reg <= 1'b1;
          raw_dither <= dither;
        end
        HOLD: begin
          track_reg  <= 1'b0;
          sample_reg <= 1'b0;
        end
        SLOT: begin
          bits[4:0]   <= 5'b00000;
          tracking    <= 1'b0;
          compare_reg <= 1'b1;
        end
        LAST: begin
          bits[0]     <= decision;
          compare_reg <= 1'b0;
          valid       <= 1'b1;
          raw         <= {bits[10:1], decision};
        end

        // d10 to d1 decided and the next bit tried, with d5 then d4 as the MSB offsets
        default: begin
          if (next_index >= 4'd5) begin
            bits[4'd15 - next_index] <= decision;
            bits[4'd14 - next_index] <= 1'b1;
          end
          if (next_index == 4'd5) begin
            bits[5] <= 1'b0;
            bits[4] <= 1'b1;
          end
          if (next_index == 4'd9) bits[4] <= 1'b0;
        end
      endcase
    end
  end

endmodule
