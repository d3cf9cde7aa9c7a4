// Trip search instrument test

`timescale 1ns/1ps

module tb_trip_search;

  localparam int  BITS = 9;
  localparam real PERIOD = 20.0;

  logic                  clk = 1'b0;
  logic                  search = 1'b0;
  logic [3:0]            q = '0;
  logic [4*BITS-1:0]     levels;
  real                   trip [4];
  int                    failed = 0;

  vicsa_trip_search #(.BITS(BITS)) dut (.in_bits({clk, search, q}), .out_bits(levels));

  always #(PERIOD / 2) clk = ~clk;

  function automatic int level_of(int k);
    return int'(levels[BITS*k +: BITS]);
  endfunction

  // Decide as an amplifier whose trip lies at trip[k] codes: 1 below it
  always @(posedge clk) begin
    for (int k = 0; k < 4; k++) q[k] <= #5 (real'(level_of(k)) < trip[k]);
  end

  // Search four trips at once and check that each ends one code below it
  task automatic run(real t3, real t2, real t1, real t0);
    int want;
    trip[3] = t3; trip[2] = t2; trip[1] = t1; trip[0] = t0;
    @(posedge clk);
    #2 search = 1'b1;
    repeat (BITS) @(negedge clk);
    #1;
    for (int k = 0; k < 4; k++) begin
      want = $floor(trip[k]);
      if (want < 0) want = 0;
      if (want > (1 << BITS) - 1) want = (1 << BITS) - 1;
      if (level_of(k) != want) begin
        $display("FAIL trip %0.2f ended at %0d, %0d expected", trip[k], level_of(k), want);
        failed++;
      end else begin
        $display("pass trip %0.2f ended at %0d", trip[k], level_of(k));
      end
    end

    // Return to zero current once SEARCH falls
    @(posedge clk);
    #2 search = 1'b0;
    @(negedge clk);
    #1;
    for (int k = 0; k < 4; k++) begin
      if (level_of(k) != (1 << (BITS - 1))) begin
        $display("FAIL level %0d stays at %0d after the search", k, level_of(k));
        failed++;
      end
    end
  endtask

  initial begin
    #1;
    for (int k = 0; k < 4; k++) begin
      if (level_of(k) != (1 << (BITS - 1))) begin
        $display("FAIL level %0d starts at %0d, not at zero current", k, level_of(k));
        failed++;
      end
    end
    $display("trip search: four trips at once, both sides of zero and beyond each end");
    run(300.5, 10.5, 255.5, 256.5);
    run(0.5, 511.5, 128.25, 383.75);
    run(-3.0, 600.0, 1.5, 510.5);
    if (failed) $fatal(1, "trip search: %0d failed", failed);
    $display("trip search: all passed");
    $finish;
  end

endmodule
