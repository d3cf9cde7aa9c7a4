// Calibration reset test

`timescale 1ns/1ps

// One power-up of the logic, reset once more where WHERE says: at power-up
// (0), in the middle of the search (1) or after READY (2)
module reset_lane #(
  parameter int    WHERE = 0,
  parameter bit    STOPPED = 1'b0,
  parameter bit    STOP_LEVEL = 1'b0
);

  localparam real PERIOD = 20.0;
  localparam real ACCESS_NS = 8.3;
  localparam int  MAX_CYCLES = 40;
  localparam int  UNKNOWN_Q_EDGES = 4;
  localparam int  PRINT_LIMIT = 5;

  // Codes of the offsets below, amplifier 3 first
  localparam logic [19:0] EXPECTED = {5'b01111, 5'b10000, 5'b00010, 5'b10100};

  logic        clk = STOPPED ? STOP_LEVEL : 1'b0;
  logic        rst_n;
  logic        req = 1'b0;
  logic [3:0]  q;
  logic        cal;
  logic [19:0] t;
  logic        ready;

  bit    running = !STOPPED;
  bit    checking = 1'b0;
  bit    in_reset = 1'b0;
  bit    q_known = 1'b0;
  bit    done = 1'b0;
  int    checks = 0;
  int    unknown = 0;
  int    failed = 0;
  string name;
  real   offset [4] = '{4.9, -2.9, 0.95, -15.9};

  vicsa_cal dut (.CLK(clk), .RST_N(rst_n), .REQ(req), .Q(q), .CAL(cal), .T(t), .READY(ready));

  // Toggle the clock while it runs, and hold its level while it is stopped
  always begin
    #(PERIOD / 2);
    if (running) clk = ~clk;
  end

  // Decide as amplifiers with fixed offsets in LSB, or leave Q unknown
  function automatic logic decide(real offset_lsb, logic [4:0] code, logic half_on);
    real trim;
    trim = code[3:0] + (half_on ? 0.5 : 0.0);
    return (code[4] ? offset_lsb - trim : offset_lsb + trim) > 0.0;
  endfunction

  always @(posedge clk) begin
    for (int k = 0; k < 4; k++)
      q[k] <= #(ACCESS_NS) (q_known ? decide(offset[k], t[5*k +: 5], !cal) : 1'bx);
  end

  // Count unknown output bits, and check the reset values while reset holds
  task automatic check_outputs(string moment);
    int bits;
    bits = $countbits({cal, t, ready}, 1'bx, 1'bz);
    checks++;
    if (bits != 0) begin
      unknown += bits;
      if (unknown <= PRINT_LIMIT * 22)
        $display("UNKNOWN %s %0d bits at %0.3f ns (%s): CAL %b T %b READY %b",
                 name, bits, $realtime, moment, cal, t, ready);
    end
    if (in_reset && !(cal === 1'b1 && t === 20'd0 && ready === 1'b0)) begin
      failed++;
      if (failed <= PRINT_LIMIT)
        $display("FAIL %s reset values at %0.3f ns: CAL %b T %b READY %b", name, $realtime, cal, t, ready);
    end
  endtask

  always @(cal or t or ready) if (checking) check_outputs("change");

  initial forever begin
    #1;
    if (checking) check_outputs("tick");
  end

  // Stop the clock at its stop level
  task automatic stop_clock();
    if (clk !== STOP_LEVEL) @(clk);
    running = 1'b0;
    #5;
  endtask

  // Assert reset with Q unknown, hold it, release it and search again
  task automatic reset_and_search();
    int cycles = 0;

    if (STOPPED) stop_clock();
    else begin
      @(negedge clk);
      #3;
    end
    q_known = 1'b0;
    q = 'x;
    rst_n = 1'b0;
    #0.001;
    checking = 1'b1;
    in_reset = 1'b1;
    check_outputs("asserted");
    #(3 * PERIOD);
    rst_n = 1'b1;

    // Without clock edges the release never reaches the logic
    if (STOPPED) begin
      #(2 * PERIOD);
      check_outputs("released, clock stopped");
      in_reset = 1'b0;
      running = 1'b1;
    end else begin
      in_reset = 1'b0;
    end

    repeat (UNKNOWN_Q_EDGES) @(posedge clk);
    q_known = 1'b1;
    while (!ready && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    if (ready !== 1'b1 || cal !== 1'b0 || t !== EXPECTED) begin
      failed++;
      $display("FAIL %s search after reset: READY %b CAL %b T %b, expected %b, after %0d cycles",
               name, ready, cal, t, EXPECTED, cycles + UNKNOWN_Q_EDGES);
    end
  endtask

  initial begin
    case (WHERE)
      0:       name = "power_up";
      1:       name = "search";
      default: name = "done";
    endcase
    if (!STOPPED)       name = {name, "_clock_running"};
    else if (STOP_LEVEL) name = {name, "_clock_stopped_high"};
    else                 name = {name, "_clock_stopped_low"};
    q = 'x;

    // Supply comes up with RST_N and Q unknown
    if (WHERE == 0) begin
      #1;
      reset_and_search();
    end else begin
      // Calibrate once from a clean power-up with the clock running
      running = 1'b1;
      #1 rst_n = 1'b0;
      #0.001 checking = 1'b1;
      #(3 * PERIOD) rst_n = 1'b1;
      repeat (UNKNOWN_Q_EDGES) @(posedge clk);
      q_known = 1'b1;
      if (WHERE == 1) begin
        wait (t != 20'd0);
        repeat (2) @(negedge clk);
      end else begin
        wait (ready === 1'b1);
        repeat (3) @(posedge clk);
      end
      reset_and_search();
    end

    // Keep checking for a few cycles with READY up
    repeat (4) @(posedge clk);
    checking = 1'b0;
    $display("lane %s: %0d checks, %0d unknown output bits, %0d failed", name, checks, unknown, failed);
    done = 1'b1;
  end

endmodule

module tb_cal_reset;

  reset_lane #(.WHERE(0), .STOPPED(1'b0))                     power_up_running ();
  reset_lane #(.WHERE(0), .STOPPED(1'b1), .STOP_LEVEL(1'b0)) power_up_low ();
  reset_lane #(.WHERE(0), .STOPPED(1'b1), .STOP_LEVEL(1'b1)) power_up_high ();
  reset_lane #(.WHERE(1), .STOPPED(1'b0))                     search_running ();
  reset_lane #(.WHERE(1), .STOPPED(1'b1), .STOP_LEVEL(1'b0)) search_low ();
  reset_lane #(.WHERE(1), .STOPPED(1'b1), .STOP_LEVEL(1'b1)) search_high ();
  reset_lane #(.WHERE(2), .STOPPED(1'b0))                     done_running ();
  reset_lane #(.WHERE(2), .STOPPED(1'b1), .STOP_LEVEL(1'b0)) done_low ();
  reset_lane #(.WHERE(2), .STOPPED(1'b1), .STOP_LEVEL(1'b1)) done_high ();

  // Bound the run by clock periods in case a lane never finishes
  localparam int MAX_PERIODS = 200;

  initial begin
    int lanes, checks, unknown, failed;

    for (int period = 0; period < MAX_PERIODS; period++) begin
      #20;
      if (power_up_running.done && power_up_low.done && power_up_high.done
          && search_running.done && search_low.done && search_high.done
          && done_running.done && done_low.done && done_high.done) break;
    end

    lanes = power_up_running.done + power_up_low.done + power_up_high.done
          + search_running.done + search_low.done + search_high.done
          + done_running.done + done_low.done + done_high.done;
    checks = power_up_running.checks + power_up_low.checks + power_up_high.checks
           + search_running.checks + search_low.checks + search_high.checks
           + done_running.checks + done_low.checks + done_high.checks;
    unknown = power_up_running.unknown + power_up_low.unknown + power_up_high.unknown
            + search_running.unknown + search_low.unknown + search_high.unknown
            + done_running.unknown + done_low.unknown + done_high.unknown;
    failed = power_up_running.failed + power_up_low.failed + power_up_high.failed
           + search_running.failed + search_low.failed + search_high.failed
           + done_running.failed + done_low.failed + done_high.failed;

    $display("logic reset: %0d of 9 lanes, %0d checks, %0d unknown output bits, %0d failed",
             lanes, checks, unknown, failed);
    // vvp exits 0 after $finish whatever its argument, so fail through $fatal
    if (lanes != 9 || checks == 0 || unknown != 0 || failed != 0) $fatal(1, "calibration reset test failed");
    $finish;
  end

endmodule
