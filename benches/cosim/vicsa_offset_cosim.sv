// Calibration logic and trip search for ngspice

`timescale 1ns/1ps

// ngspice's Verilator shim reads no port wider than 32 bits, so the search
// levels leave on two ports of their own
module vicsa_offset_cosim (
  input  logic [7:0]  in_bits,
  output logic [21:0] out_bits,
  output logic [17:0] out_levels_high,
  output logic [17:0] out_levels_low
);

  vicsa_cal cal (
    .CLK   (in_bits[7]),
    .RST_N (in_bits[6]),
    .REQ   (in_bits[5]),
    .Q     (in_bits[3:0]),
    .CAL   (out_bits[21]),
    .T     (out_bits[20:1]),
    .READY (out_bits[0])
  );

  vicsa_trip_search search (
    .in_bits  ({in_bits[7], in_bits[4], in_bits[3:0]}),
    .out_bits ({out_levels_high, out_levels_low})
  );

endmodule
