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
  string  levels_name;
  real    levels[$];  // input level of each bit, V, from +levels in place of the flipped amplitude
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
  // By default the input starts at -amplitude and flips at every bit boundary, so DOUT toggles on every
  // CK edge, as in the delay bench.
  task automatic read_levels();
    integer handle;
    real    level;
    handle = $fopen(levels_name, "r");
    if (handle == 0) begin
      $display("error: cannot read %s", levels_name);
      $fatal(1);
    end
    while ($fscanf(handle, "%f\n", level) == 1)
      levels.push_back(level);
    if (!$feof(handle) || levels.size() == 0) begin
      $display("error: %s holds something other than one level a line", levels_name);
      $fatal(1);
    end
    $fclose(handle);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("table=%s", file_name)
        || !($value$plusargs("levels=%s", levels_name)
             || $value$plusargs("amplitude=%f", amplitude) && $value$plusargs("bits=%d", bits))) begin
      $display("error: vdd, table, and levels or amplitude and bits must be given as plusargs");
      $fatal(1);
    end
    rows = $fopen(file_name, "w");
    if (rows == 0) begin
      $display("error: cannot write %s", file_name);
      $fatal(1);
    end
    $fdisplay(rows, "time ck dout");
    if (levels_name.len() > 0)
      read_levels();
    else
      for (int index = 0; index < bits; index++)
        levels.push_back((index % 2) ? amplitude : -amplitude);
    foreach (levels[index]) begin
      vin = levels[index];
      #(BIT);
    end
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
