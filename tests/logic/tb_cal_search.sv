// Calibration search test

`timescale 1ns/1ps

module tb_cal_search;

  localparam real PERIOD = 20.0;
  localparam int  MAX_CYCLES = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic [3:0]  q;
  logic        cal;
  logic [19:0] t;
  logic        ready;

  real offset [4];
  int  expect_sign [4];
  int  expect_magnitude [4];
  int  passed = 0;
  int  failed = 0;
  int  reset_cycles = 0;

  vicsa_cal dut (.CLK(clk), .RST_N(rst_n), .REQ(req), .Q(q), .CAL(cal), .T(t), .READY(ready));

  always #(PERIOD / 2) clk = ~clk;

  // Decide as an amplifier with the given offset would. The trim on the DL
  // side (sign 0) pushes the decision toward 1; the half unit joins when CAL
  // falls.
  function automatic logic decide(real offset_lsb, logic [4:0] code, logic half_on);
    real trim;
    trim = code[3:0] + (half_on ? 0.5 : 0.0);
    return (code[4] ? offset_lsb - trim : offset_lsb + trim) > 0.0;
  endfunction

  always @(*) begin
    for (int k = 0; k < 4; k++) q[k] <= #5 decide(offset[k], t[5*k +: 5], !cal);
  end

  // Run one calibration of four amplifiers and check each code
  task automatic run_four();
    int cycles;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    cycles = 0;
    while (!ready && cycles < MAX_CYCLES + 5) begin
      @(posedge clk);
      cycles++;
    end
    reset_cycles = cycles;
    #1;
    check_codes(cycles);
  endtask

  // Compare each amplifier's code with the expected one
  task automatic check_codes(int cycles);
    for (int k = 0; k < 4; k++) begin
      int sign_bit, magnitude;
      real residual;
      sign_bit  = t[5*k + 4];
      magnitude = t[5*k +: 4];
      residual  = (offset[k] > 0 ? offset[k] : -offset[k]) - magnitude - 0.5;
      if (ready && cycles <= MAX_CYCLES && sign_bit == expect_sign[k]
          && magnitude == expect_magnitude[k] && residual <= 0.5 && residual >= -0.5) begin
        passed++;
        $display("pass offset %6.2f LSB: sign %0d magnitude %2d in %0d cycles",
                 offset[k], sign_bit, magnitude, cycles);
      end else begin
        failed++;
        $display("FAIL offset %6.2f LSB: sign %0d magnitude %2d (expected %0d %0d), ready %0b after %0d cycles",
                 offset[k], sign_bit, magnitude, expect_sign[k], expect_magnitude[k], ready, cycles);
      end
    end
  endtask

  // Find one set of codes after reset, give the amplifiers other offsets,
  // and request the search again. Requests during the search must be ignored.
  task automatic run_request();
    logic [19:0] kept;
    int cycles;

    $display("request: calibrate, move the offsets, then request");
    offset = '{4.9, -2.9, 0.95, -15.9};
    expect_sign = '{1, 0, 1, 0};
    expect_magnitude = '{4, 2, 0, 15};
    run_four();

    // Offsets move, and the codes must hold until the request
    offset = '{-7.9, 10.9, -0.9, 3.9};
    expect_sign = '{0, 1, 0, 1};
    expect_magnitude = '{7, 10, 0, 3};
    kept = t;
    repeat (4) @(posedge clk);
    #1;
    expect_true(t == kept && ready && !cal, "codes and READY held while REQ is low");

    // One cycle of REQ, registered at the falling edge and acted on at the next
    #2 req = 1'b1;
    @(negedge clk);
    #1;
    expect_true(ready && !cal && t == kept, "codes and READY held at the edge that registers REQ");
    @(posedge clk);
    #3 req = 1'b0;
    @(negedge clk);
    #1;
    expect_true(!ready && cal && t == '0, "READY falls, CAL rises and the codes restart from 0");

    // Pulse REQ again in the bias wait and among the bits
    cycles = 1;
    while (!ready && cycles < MAX_CYCLES + 5) begin
      if (cycles == 4 || cycles == 11) #3 req = 1'b1;
      @(posedge clk);
      #3 req = 1'b0;
      cycles++;
    end
    #1;
    $display("request: READY after %0d cycles, %0d after reset release", cycles, reset_cycles);

    // Reset release passes two synchronising flops and the request its
    // register and the restart, so READY returns as long after either.
    expect_true(cycles == reset_cycles, "the search after a request is as long as after reset");
    check_codes(cycles);

    // READY and the new codes stay with REQ low
    kept = t;
    repeat (4) @(posedge clk);
    #1;
    expect_true(t == kept && ready && !cal, "the new codes stay once READY is back");
  endtask

  // Record one check of the request case
  task automatic expect_true(logic condition, string what);
    if (condition) begin
      passed++;
      $display("pass %s", what);
    end else begin
      failed++;
      $display("FAIL %s: READY %0b, CAL %0b, T %h", what, ready, cal, t);
    end
  endtask

  initial begin
    int file, count, lane, fields;
    string line;
    real value;
    int s, m;

    file = $fopen("tests/cases/cal_search.txt", "r");
    if (file == 0) $fatal(1, "cannot open tests/cases/cal_search.txt");

    lane = 0;
    count = 0;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%f %d %d", value, s, m);
      if (fields != 3) begin
        $display("FAIL unparsed case line: %s", line);
        failed++;
        continue;
      end
      offset[lane] = value;
      expect_sign[lane] = s;
      expect_magnitude[lane] = m;
      lane++;
      count++;
      if (lane == 4) begin
        run_four();
        lane = 0;
      end
    end
    $fclose(file);

    // Fill the last group with repeats of its first case
    if (lane != 0) begin
      for (int k = lane; k < 4; k++) begin
        offset[k] = offset[0];
        expect_sign[k] = expect_sign[0];
        expect_magnitude[k] = expect_magnitude[0];
      end
      run_four();
      passed -= 4 - lane;
    end

    run_request();

    $display("cal search: %0d cases and a request, %0d passed, %0d failed", count, passed, failed);
    // vvp exits 0 after $finish whatever its argument, so fail through $fatal
    if (count == 0 || failed != 0) $fatal(1, "cal search failed");
    $finish;
  end

endmodule
