`timescale 1ns/1ps

// d_cosim takes one input vector and one output vector
module sar_cosim (
  input  logic [2:0]  in,
  output logic [12:0] out
);

  sar search (
    .clk   (in[2]),
    .rst_n (in[1]),
    .dec   (in[0]),
    .code  (out[7:0]),
    .half  (out[8]),
    .slow  (out[9]),
    .ckc   (out[10]),
    .done  (out[11]),
    .limit (out[12])
  );

endmodule
