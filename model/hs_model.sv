// Real-number model of the Hopslice macro, one corner's parameters a instance.
`timescale 1ps / 1fs

module hs_model #(
  parameter real    GAIN,             // preamplifier DC gain from the pins to Y, V/V
  parameter real    BANDWIDTH,        // preamplifier -3 dB frequency, Hz
  parameter real    OFFSET = 0.0,     // input-referred offset, V
  parameter real    DAC_STEP,         // input-referred shift of one DAC code, V
  parameter real    HALF_STEP,        // input-referred shift of the half-step cell, V
  parameter real    T0,               // StrongARM delay for a large Y sample, s
  parameter real    TAU,              // StrongARM regeneration time constant, s
  parameter real    SATURATION,       // Y sample at which the StrongARM input pair saturates, V
  parameter real    SR_RISE,          // StrongARM decision to DOUT rising, s
  parameter real    SR_FALL,          // StrongARM decision to DOUT falling, s
  parameter real    NOISE = 0.0,      // input-referred rms noise a decision, V
  parameter integer SEED = 1
) (
  input  real        vin,      // INP - INN at the pins, V
  input  logic       ck,
  input  logic       trim_en,  // series gates open, preamplifier inputs shorted to VCM
  input  logic       half,     // half-step cell on
  input  logic [5:0] dac,      // DAC code, offset binary
  output logic       dout,
  output logic       doutb
);

  real    offset;  // input-referred offset of this part, V, a testbench may write it hierarchically
  real    noise;   // input-referred rms noise added to each decision, V
  integer seed;    // for the noise

  localparam real PI = 3.141592653589793;
  localparam real PS = 1.0e12;           // seconds to time units
  localparam real SMALLEST = 1.0e-9;     // Y sample below which regeneration takes its longest

  initial begin
    offset = OFFSET;
    noise  = NOISE;
    seed   = SEED;
  end

  // DAC AND TRIM GATES
  // Code c steers (2c - 63) unit currents to X+, which acts as a rise of INP. The half-step cell
  // pulls one unit from X-, half a step the other way.
  function automatic real dac_shift(input logic [5:0] code, input logic half_on);
    return (2.0 * code - 63.0) * DAC_STEP / 2.0 - (half_on ? HALF_STEP : 0.0);
  endfunction

  function automatic real input_level();
    return (trim_en ? 0.0 : vin) + offset + dac_shift(dac, half);
  endfunction

  // PREAMPLIFIER
  // One pole at the -3 dB frequency, solved exactly between events, so a trim of microseconds costs
  // a few events a clock cycle.
  real     y = 0.0;         // differential level at Y, V
  real     y_target = 0.0;
  realtime y_time = 0.0;

  function automatic real y_now();
    real elapsed;
    elapsed = ($realtime - y_time) / PS;
    return y_target + (y - y_target) * $exp(-2.0 * PI * BANDWIDTH * elapsed);
  endfunction

  task automatic follow();
    y        = y_now();
    y_time   = $realtime;
    y_target = GAIN * input_level();
  endtask

  initial begin
    #0;
    y_target = GAIN * input_level();
    y        = y_target;
  end

  always @(vin or trim_en or half or dac or offset) follow();

  // STRONGARM
  // A decision the precharge overtakes (CK low first) is lost, and the SR latch keeps the last one.
  integer edges = 0;

  // The input pair turns the Y sample into an imbalance that saturates, which then regenerates with TAU.
  function automatic real regeneration(input real sample);
    real size;
    size = sample < 0.0 ? -sample : sample;
    if (size < SMALLEST)
      size = SMALLEST;
    return T0 - TAU * $ln($tanh(size / SATURATION));
  endfunction

  always @(posedge ck) begin
    real sample;
    follow();
    sample = y + GAIN * noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    edges  = edges + 1;
    evaluate(edges, sample > 0.0, regeneration(sample));
  end

  // SR LATCH AND BUFFERS
  logic state = 1'b0;  // set by the StrongARM, ahead of DOUT by the SR latch and buffer delay

  initial begin
    dout  = 1'b0;
    doutb = 1'b1;
  end

  task automatic evaluate(input integer edge_number, input logic decision, input real delay);
    fork
      begin
        #(delay * PS);
        if (ck === 1'b1 && edge_number == edges && decision !== state) begin
          state = decision;
          dout  <= #((decision ? SR_RISE : SR_FALL) * PS) decision;
          doutb <= #((decision ? SR_RISE : SR_FALL) * PS) !decision;
        end
      end
    join_none
  endtask

endmodule
