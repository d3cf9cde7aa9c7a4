// Vicsa offset calibration

`timescale 1ns/1ps

module vicsa_cal #(
  parameter int WAIT_CYCLES = 8
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        REQ,
  input  logic [3:0]  Q,
  output logic        CAL,
  output logic [19:0] T,
  output logic        READY
);

  typedef enum logic [2:0] {
    WAIT = 3'd0,
    SIGN = 3'd1,
    BIT3 = 3'd2,
    BIT2 = 3'd3,
    BIT1 = 3'd4,
    BIT0 = 3'd5,
    DONE = 3'd6
  } state_t;

  logic [1:0] reset_sync;
  logic       reset_n;
  state_t     state;
  logic [3:0] wait_count;
  logic [1:0] bit_index;
  logic [3:0] sign;
  logic [3:0] decision;
  logic       request;
  logic       trial_read;
  logic [3:0] magnitude [4];
  logic [3:0] magnitude_next [4];

  // Assert reset at once, release it on the clock
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Keep a bit whose decision did not flip, and try the next one
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      magnitude_next[k] = magnitude[k];
      if (decision[k] != sign[k]) magnitude_next[k][bit_index] = 1'b0;
      if (bit_index != 2'd0) magnitude_next[k][bit_index - 2'd1] = 1'b1;
    end
  end

  // Register the decisions and the request with no logic ahead of them. Q
  // settles only about 8.3 ns after the rising edge at the slow corner, too
  // late to pass the search logic before the falling edge.
  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      decision <= '0;
      request  <= 1'b0;
    end else begin
      decision <= Q;
      request  <= REQ;
    end
  end

  // Hold code 0 while the bias settles, then search the four codes together.
  // The logic runs on the falling edge, so a new code has half a cycle to
  // reach the trim switches before the next read opens. The decision of that
  // read is registered at the next falling edge and used at the one after,
  // so each bit takes two cycles. The sign is read from code 0, which has
  // been in place through the wait.
  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state      <= WAIT;
      wait_count <= '0;
      bit_index  <= 2'd3;
      trial_read <= 1'b0;
      sign       <= '0;
      for (int k = 0; k < 4; k++) magnitude[k] <= '0;
      CAL        <= 1'b1;
      READY      <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == 4'(WAIT_CYCLES - 1)) state <= SIGN;
        end

        SIGN: begin
          sign <= decision;
          for (int k = 0; k < 4; k++) magnitude[k] <= 4'b1000;
          state <= BIT3;
        end

        BIT3, BIT2, BIT1, BIT0: begin
          trial_read <= !trial_read;
          if (trial_read) begin
            for (int k = 0; k < 4; k++) magnitude[k] <= magnitude_next[k];
            bit_index <= bit_index - 2'd1;
            if (state == BIT0) begin
              state <= DONE;
              CAL   <= 1'b0;
              READY <= 1'b1;
            end else begin
              state <= state_t'(state + 3'd1);
            end
          end
        end

        // Search again on request, from the reset state
        DONE: begin
          if (request) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 2'd3;
            trial_read <= 1'b0;
            sign       <= '0;
            for (int k = 0; k < 4; k++) magnitude[k] <= '0;
            CAL        <= 1'b1;
            READY      <= 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

  // Pack sign and magnitude of amplifier k
  always_comb begin
    for (int k = 0; k < 4; k++) T[5*k +: 5] = {sign[k], magnitude[k]};
  end

endmodule
