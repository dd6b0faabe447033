// hs_trim with its pins packed into one input and one output vector for d_cosim.
`timescale 1ps/1ps

module hs_trim_cosim (
  input  logic [10:0] pins_in,   // TCLK, RST_N, START, TRIM_EN, DOUT, FUSE[5:0]
  output logic [13:0] pins_out   // DAC[5:0], HALF, CODE[5:0], DONE
);

  logic [5:0] dac, code;
  logic       half, done;

  hs_trim trim (
    .TCLK    (pins_in[10]),
    .RST_N   (pins_in[9]),
    .START   (pins_in[8]),
    .TRIM_EN (pins_in[7]),
    .DOUT    (pins_in[6]),
    .FUSE    (pins_in[5:0]),
    .DAC     (dac),
    .HALF    (half),
    .CODE    (code),
    .DONE    (done)
  );

  assign pins_out = {dac, half, code, done};

endmodule
