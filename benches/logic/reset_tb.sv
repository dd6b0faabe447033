// Reset test of hs_trim with every input that reset leaves free held unknown.
`timescale 1ns/1ps

module reset_tb;

  localparam int CHECKS = 8;
  localparam real PERIOD = 4.0;

  // STIMULUS
  // Each copy of the logic gets its own TCLK: held low, held unknown, and running.
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       trim_en = 1'bx;
  logic       dout = 1'bx;
  logic [5:0] fuse = 6'bx;
  logic       clock_low = 1'b0;
  logic       clock_unknown = 1'bx;
  logic       clock_running = 1'b0;

  always #(PERIOD / 2) clock_running = !clock_running;

  // COPIES UNDER TEST
  logic [5:0] dac [3];
  logic       half [3];
  logic [5:0] code [3];
  logic       done [3];

  hs_trim stopped (.TCLK(clock_low), .RST_N(rst_n), .START(start), .TRIM_EN(trim_en), .DOUT(dout),
                   .FUSE(fuse), .DAC(dac[0]), .HALF(half[0]), .CODE(code[0]), .DONE(done[0]));
  hs_trim unknown (.TCLK(clock_unknown), .RST_N(rst_n), .START(start), .TRIM_EN(trim_en), .DOUT(dout),
                   .FUSE(fuse), .DAC(dac[1]), .HALF(half[1]), .CODE(code[1]), .DONE(done[1]));
  hs_trim running (.TCLK(clock_running), .RST_N(rst_n), .START(start), .TRIM_EN(trim_en), .DOUT(dout),
                   .FUSE(fuse), .DAC(dac[2]), .HALF(half[2]), .CODE(code[2]), .DONE(done[2]));

  // CHECKS
  // The reset is asserted after time zero, so that its falling edge from the unknown power-up
  // level is an event the registers see.
  string names [3] = '{"stopped", "unknown", "running"};

  initial begin
    #1 rst_n = 1'b0;
    for (int check = 0; check < CHECKS; check++) begin
      #(PERIOD);
      for (int copy = 0; copy < 3; copy++)
        $display("sample mode=%s t=%0d DAC=%b HALF=%b CODE=%b DONE=%b", names[copy], $rtoi($realtime * 1000),
                 dac[copy], half[copy], code[copy], done[copy]);
    end
    $display("end");
    $finish(0);
  end

endmodule
