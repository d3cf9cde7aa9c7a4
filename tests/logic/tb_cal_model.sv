// Calibration logic against the model

`timescale 1ns/1ps

module tb_cal_model;

  localparam real PERIOD = 20.0;
  localparam int  MAX_CYCLES = 40;
  localparam int  HOLD_CYCLES = 4;

  // A read opens at the rising edge and its decision settles on Q this long
  // after, the slow-corner figure that the logic is designed around. The
  // logic registers Q at the falling edge, 10 ns after the rise.
  localparam real ACCESS_NS = 8.3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic [3:0]  q = 4'b0000;
  logic        cal;
  logic [19:0] t;
  logic        ready;

  string   label [4];
  longint  offset [4];
  longint  step [4][5];
  int      expect_code [4];
  longint  expect_residual [4];
  int      cases = 0;
  int      passed = 0;
  int      failed = 0;
  int      groups = 0;

  vicsa_cal dut (.CLK(clk), .RST_N(rst_n), .REQ(req), .Q(q), .CAL(cal), .T(t), .READY(ready));

  always #(PERIOD / 2) clk = ~clk;

  // Shift of one code, the half unit in once CAL has fallen
  function automatic longint shift(int k, logic [4:0] code, logic half_on);
    longint total = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index]) total += step[k][bit_index];
    if (half_on) total += step[k][4];
    return code[4] ? -total : total;
  endfunction

  // Decide each read on the code present at its rising edge
  always @(posedge clk) begin
    for (int k = 0; k < 4; k++)
      q[k] <= #(ACCESS_NS) (offset[k] + shift(k, t[5*k +: 5], !cal) > 0);
  end

  // Start a search, by reset or by request
  task automatic start(bit by_request);
    if (by_request) begin
      @(posedge clk);
      #3 req = 1'b1;
      @(posedge clk);
      #3 req = 1'b0;
    end else begin
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #3 rst_n = 1'b1;
    end
  endtask

  // Run one calibration of four amplifiers and compare each code
  task automatic run_group(bit by_request);
    int cycles = 0;
    logic [19:0] found;

    start(by_request);
    if (by_request) begin
      // READY falls at the falling edge after the one that registers REQ
      @(negedge clk);
      #1;
    end
    while (!ready && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    found = t;

    // Codes and READY must hold while nothing is asked
    repeat (HOLD_CYCLES) @(posedge clk);
    #1;
    for (int k = 0; k < 4; k++) begin
      int code;
      longint left;
      code = t[5*k +: 5];
      left = offset[k] + shift(k, t[5*k +: 5], !cal);
      cases++;
      if (ready && !cal && t == found && !$isunknown(t) && code == expect_code[k]
          && left == expect_residual[k]) begin
        passed++;
        $display("pass case %0d %s offset %0d code %0d residual %0d cycles %0d",
                 cases, label[k], offset[k], code, left, cycles);
      end else begin
        failed++;
        $display("FAIL case %0d %s offset %0d code %0d expected %0d residual %0d expected %0d ready %0b cal %0b held %0b cycles %0d",
                 cases, label[k], offset[k], code, expect_code[k], left, expect_residual[k],
                 ready, cal, t == found, cycles);
      end
    end
    groups++;
  endtask

  initial begin
    int file, lane, fields, code;
    string path, line, name;
    longint value, s0, s1, s2, s3, half, left;

    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_cases.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    lane = 0;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d", name, value, s0, s1, s2, s3, half, code, left);
      if (fields != 9) begin
        $fclose(file);
        $fatal(1, "unparsed case line: %s", line);
      end
      label[lane] = name;
      offset[lane] = value;
      step[lane][0] = s0;
      step[lane][1] = s1;
      step[lane][2] = s2;
      step[lane][3] = s3;
      step[lane][4] = half;
      expect_code[lane] = code;
      expect_residual[lane] = left;
      lane++;
      if (lane == 4) begin
        // Alternate reset and request so that both paths start a search
        run_group(groups % 2 == 1);
        lane = 0;
      end
    end
    $fclose(file);
    if (lane != 0) $fatal(1, "%s ends inside a group of four", path);

    $display("logic model: %0d cases, %0d passed, %0d failed", cases, passed, failed);
    // vvp exits 0 after $finish whatever its argument, so fail through $fatal
    if (cases == 0 || failed != 0) $fatal(1, "calibration logic differs from the model");
    $finish;
  end

endmodule
