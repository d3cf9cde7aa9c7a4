// Trip-point search of the offset bench

`timescale 1ns/1ps

module vicsa_trip_search #(
  parameter int BITS = 9
) (
  input  logic [5:0]          in_bits,
  output logic [4*BITS-1:0]   out_bits
);

  // Zero current sits at the middle code
  localparam logic [BITS-1:0] ZERO = BITS'(1) << (BITS - 1);

  logic            clk;
  logic            search;
  logic [3:0]      q;
  logic [BITS-1:0] level [4];
  logic [BITS-1:0] level_next [4];
  int              bit_index;

  assign clk    = in_bits[5];
  assign search = in_bits[4];
  assign q      = in_bits[3:0];

  initial begin
    for (int k = 0; k < 4; k++) level[k] = ZERO;
    bit_index = BITS - 1;
  end

  // Keep the trial bit where the amplifier still decides 1, since more
  // current drawn from DL turns its decision to 0, then try the next bit
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      level_next[k] = level[k];
      if (bit_index >= 0) begin
        if (!q[k]) level_next[k][bit_index] = 1'b0;
        if (bit_index > 0) level_next[k][bit_index - 1] = 1'b1;
      end
    end
  end

  // Step on the falling edge, where Q holds the last read's decision
  always_ff @(negedge clk) begin
    if (!search) begin
      for (int k = 0; k < 4; k++) level[k] <= ZERO;
      bit_index <= BITS - 1;
    end else if (bit_index >= 0) begin
      for (int k = 0; k < 4; k++) level[k] <= level_next[k];
      bit_index <= bit_index - 1;
    end
  end

  // Pack the levels, amplifier 3 in the highest bits
  always_comb begin
    for (int k = 0; k < 4; k++) out_bits[BITS*k +: BITS] = level[k];
  end

endmodule
