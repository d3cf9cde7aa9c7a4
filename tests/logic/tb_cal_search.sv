// Calibration search test

`timescale 1ns/1ps

module tb_cal_search;

  localparam real PERIOD = 20.0;
  localparam int  MAX_CYCLES = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  q;
  logic        cal;
  logic [19:0] t;
  logic        ready;

  real offset [4];
  int  expect_sign [4];
  int  expect_magnitude [4];
  int  passed = 0;
  int  failed = 0;

  vicsa_cal dut (.CLK(clk), .RST_N(rst_n), .Q(q), .CAL(cal), .T(t), .READY(ready));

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
    #1;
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

  initial begin
    int file, count, lane, fields;
    string line;
    real value;
    int s, m;

    file = $fopen("tests/cases/cal_search.txt", "r");
    if (file == 0) begin
      $display("FAIL cannot open tests/cases/cal_search.txt");
      $finish(1);
    end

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

    $display("cal search: %0d cases, %0d passed, %0d failed", count, passed, failed);
    if (count == 0 || failed != 0) $finish(1);
    $finish(0);
  end

endmodule
