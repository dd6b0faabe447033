// Residual offset after trim over many parts: hs_trim around the model, with seeded noise.
`timescale 1ps / 1fs

`ifndef CORNER_FILE
  `define CORNER_FILE "tt.svh"
`endif

module hs_trim_record_tb;

  localparam real    TCLK_PERIOD = 4000.0;  // ps
  localparam logic [5:0] MID = 6'b100000;
  localparam integer DONE_CYCLES = 124;
  localparam integer DONE_LIMIT = 200;      // TCLK cycles after START before a trim counts as hung
  localparam integer BISECTIONS = 24;
  localparam real    SPAN = 25.0e-3;        // trip point search, V either side

  integer trims = 10000;
  integer part_seed = 1;
  real    noise = 0.36e-3;
  real    reach = 20.0e-3;
  string  file_name = "record.csv";
  integer rows;

  logic       tclk = 1'b0, ck = 1'b0, rst_n = 1'b0, start = 1'b0, trim_en = 1'b0;
  logic [5:0] fuse = '0;
  logic [5:0] dac, code;
  logic       half, done;
  logic       dout, doutb;
  real        vin = 0.0;

  hs_trim trim (
    .TCLK(tclk), .RST_N(rst_n), .START(start), .TRIM_EN(trim_en), .DOUT(dout), .FUSE(fuse),
    .DAC(dac), .HALF(half), .CODE(code), .DONE(done)
  );

  hs_model #(
`include `CORNER_FILE
  ) part (
    .vin(vin), .ck(ck), .trim_en(trim_en), .half(half), .dac(dac), .dout(dout), .doutb(doutb)
  );

  // CLOCKS
  // CK runs at the TCLK rate during trim, as the tester runs it. Its rising edge sits half a TCLK period
  // after TCLK's, so the DAC code has settled before the model samples.
  always #(TCLK_PERIOD / 2.0) tclk = !tclk;

  initial begin
    #(TCLK_PERIOD / 2.0);
    forever #(TCLK_PERIOD / 2.0) ck = !ck;
  end

  // NORMAL-MODE TRIP POINT
  // Noiseless bisection on the input, one decision a CK period, read half a period after the edge.
  task automatic trip_point(output real trip);
    real low, high;
    low  = -SPAN;
    high = SPAN;
    repeat (BISECTIONS) begin
      vin = (low + high) / 2.0;
      @(posedge ck);
      #(TCLK_PERIOD / 2.0);
      if (dout)
        high = vin;
      else
        low = vin;
    end
    trip = (low + high) / 2.0;
    vin  = 0.0;
  endtask

  // TRIMS
  initial begin
    integer cycles;
    logic   cleared;
    real    offset, trip, residual;

    void'($value$plusargs("trims=%d", trims));
    void'($value$plusargs("seed=%d", part_seed));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("table=%s", file_name));
    part.seed = part_seed + 1;
    rows = $fopen(file_name, "w");
    if (rows == 0) begin
      $display("error: cannot write %s", file_name);
      $fatal(1);
    end
    $fdisplay(rows, "trim,offset_mv,code,dac,residual_mv,done_cycles");

    repeat (3) @(posedge tclk);
    rst_n = 1'b1;

    for (int index = 0; index < trims; index++) begin
      offset = $dist_uniform(part_seed, -20000000, 20000000) * reach / 20.0e6;
      part.offset = offset;
      part.noise  = noise;
      fuse        = '0;
      trim_en     = 1'b1;

      // START for one TCLK cycle, set between edges as a tester does. DONE of the last trim stays high
      // until the new START is through the synchroniser, so DONE counts once it has been low.
      @(negedge tclk) start = 1'b1;
      @(posedge tclk);
      cycles  = 0;
      cleared = !done;
      @(negedge tclk) start = 1'b0;
      while (cycles < DONE_LIMIT && !(done && cleared)) begin
        @(posedge tclk);
        #1;
        cycles++;
        if (!done)
          cleared = 1'b1;
      end

      // normal mode at the fuse image of the code found
      trim_en    = 1'b0;
      fuse       = code;
      part.noise = 0.0;
      @(posedge tclk);
      trip_point(trip);
      residual = -trip;  // the part's input-referred offset, in the sense of the model's offset
      $fdisplay(rows, "%0d,%.6f,%0d,%0d,%.6f,%0d", index, offset * 1.0e3, code, code ^ MID, residual * 1.0e3,
                done && cleared ? cycles : -1);
    end
    $fclose(rows);
    $finish;
  end

endmodule
