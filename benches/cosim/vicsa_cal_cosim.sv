// Calibration logic for ngspice

`timescale 1ns/1ps

module vicsa_cal_cosim (
  input  logic [6:0]  in_bits,
  output logic [21:0] out_bits
);

  vicsa_cal cal (
    .CLK   (in_bits[6]),
    .RST_N (in_bits[5]),
    .REQ   (in_bits[4]),
    .Q     (in_bits[3:0]),
    .CAL   (out_bits[21]),
    .T     (out_bits[20:1]),
    .READY (out_bits[0])
  );

endmodule
