// Successive-approximation offset trim with a 16-sample majority vote a bit.
module hs_trim (
  input  logic       TCLK,
  input  logic       RST_N,
  input  logic       START,
  input  logic       TRIM_EN,
  input  logic       DOUT,
  input  logic [5:0] FUSE,
  output logic [5:0] DAC,
  output logic       HALF,
  output logic [5:0] CODE,
  output logic       DONE
);

  localparam logic [5:0] MID = 6'b100000;
  localparam int WAIT = 4;       // DAC settling and the DOUT synchroniser
  localparam int SAMPLES = 16;
  localparam int MAJORITY = 9;   // ones that clear the bit

  // SYNCHRONISERS
  logic [1:0] dout_sync;
  logic [2:0] start_sync;
  logic       start_pulse;

  always_ff @(posedge TCLK or negedge RST_N)
    if (!RST_N) begin
      dout_sync  <= '0;
      start_sync <= '0;
    end else begin
      dout_sync  <= {dout_sync[0], DOUT};
      start_sync <= {start_sync[1:0], START};
    end

  assign start_pulse = start_sync[1] && !start_sync[2];

  // SEARCH
  // A START seen during a search restarts it from the MSB.
  logic [5:0] trial;
  logic [2:0] bit_index;
  logic [4:0] cycle;
  logic [4:0] ones;
  logic       busy, launch, last;
  logic [4:0] votes;

  assign votes = ones + 5'(dout_sync[1]);
  assign last  = busy && cycle == 5'(WAIT + SAMPLES - 1);

  always_ff @(posedge TCLK or negedge RST_N)
    if (!RST_N) begin
      launch    <= 1'b0;
      busy      <= 1'b0;
      trial     <= MID;
      bit_index <= 3'd5;
      cycle     <= '0;
      ones      <= '0;
    end else if (start_pulse) begin
      launch <= 1'b1;
      busy   <= 1'b0;
    end else if (launch) begin
      launch    <= 1'b0;
      busy      <= 1'b1;
      trial     <= MID;
      bit_index <= 3'd5;
      cycle     <= '0;
      ones      <= '0;
    end else if (busy) begin
      if (cycle >= 5'(WAIT))
        ones <= votes;
      cycle <= cycle + 5'd1;

      if (last) begin
        if (votes >= 5'(MAJORITY))
          trial[bit_index] <= 1'b0;
        if (bit_index == 3'd0)
          busy <= 1'b0;
        else begin
          trial[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
        cycle <= '0;
        ones  <= '0;
      end
    end

  // RESULT
  // CODE is the fuse image: FUSE = CODE gives the trial code back at the DAC in normal mode.
  logic finish;

  always_ff @(posedge TCLK or negedge RST_N)
    if (!RST_N) begin
      finish <= 1'b0;
      CODE   <= '0;
      DONE   <= 1'b0;
    end else begin
      finish <= last && bit_index == 3'd0 && !start_pulse;
      if (start_pulse)
        DONE <= 1'b0;
      else if (finish) begin
        CODE <= trial ^ MID;
        DONE <= 1'b1;
      end
    end

  // DAC DRIVE
  // Reset holds the DAC at mid-scale and the half step off whatever FUSE and TRIM_EN carry.
  assign HALF = RST_N && TRIM_EN;
  assign DAC  = !RST_N ? MID : TRIM_EN ? trial : FUSE ^ MID;

endmodule
