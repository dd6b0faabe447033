// Clock to output delay of the model with the input held and flipped every bit, as on the transistors.
`timescale 1ps / 1fs

`ifndef CORNER_FILE
  `define CORNER_FILE "tt.svh"
`endif

module hs_model_delay_tb;

  localparam real BIT = 800.0;         // ps
  localparam real CLOCK_EDGE = 395.0;  // CK pin crossing, clock_delay plus half the 40 ps edge

  real    amplitude = 8.0e-3;
  real    vdd = 1.2;
  integer bits = 12;
  string  file_name = "model_edges.txt";
  integer rows;  // file handle of the edge table

  real  vin = 0.0;
  logic ck = 1'b0;
  logic dout, doutb;

  hs_model #(
`include `CORNER_FILE
  ) dut (
    .vin(vin), .ck(ck), .trim_en(1'b0), .half(1'b0), .dac(6'b100000), .dout(dout), .doutb(doutb)
  );

  // STIMULUS
  // The input starts at -amplitude and flips at every bit boundary, so DOUT toggles on every CK edge.
  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("vdd=%f", vdd)
        || !$value$plusargs("bits=%d", bits) || !$value$plusargs("table=%s", file_name)) begin
      $display("error: amplitude, vdd, bits and table must all be given as plusargs");
      $fatal(1);
    end
    rows = $fopen(file_name, "w");
    if (rows == 0) begin
      $display("error: cannot write %s", file_name);
      $fatal(1);
    end
    $fdisplay(rows, "time ck dout");
    vin = -amplitude;
    for (int index = 1; index <= bits; index++) begin
      #(BIT) vin = (index % 2) ? amplitude : -amplitude;
    end
    #(BIT);
    $fclose(rows);
    $finish;
  end

  initial begin
    #(CLOCK_EDGE);
    forever begin
      ck = 1'b1;
      #(BIT / 2.0) ck = 1'b0;
      #(BIT / 2.0);
    end
  end

  // TABLE
  // Each change is written twice at its time, before and after, so a level crossing falls on the event.
  logic ck_written = 1'b0, dout_written = 1'b0;

  always @(ck or dout) begin
    $fdisplay(rows, "%.6e %.4f %.4f", $realtime * 1.0e-12, ck_written ? vdd : 0.0, dout_written ? vdd : 0.0);
    ck_written   = ck;
    dout_written = dout;
    $fdisplay(rows, "%.6e %.4f %.4f", $realtime * 1.0e-12, ck_written ? vdd : 0.0, dout_written ? vdd : 0.0);
  end

endmodule
