// Self-checking bench of the trim search around the real-number model at one corner.
`timescale 1ps / 1fs

`ifndef CORNER_FILE
  `define CORNER_FILE "tt.svh"
`endif

module trim_tb;

  localparam real PERIOD = 4000.0;          // TCLK and CK, ps
  localparam real CK_DELAY = 1000.0;        // CK rises this long after TCLK
  localparam real SETTLE = 100.0;           // stimulus changes and checks, after a TCLK edge
  localparam int  SEARCH_EDGES = 124;
  localparam int  SLOT = 20;                // TCLK cycles a bit
  localparam int  FIRST_SLOT = 3;           // edge after START's first sampling edge that loads the MSB trial
  localparam int  FIRST_COUNTED = 3;        // first DOUT capture a slot counts, in edges after its DAC change
  localparam int  SAMPLES = 16;
  localparam logic [5:0] MID = 6'b100000;

  // Seeded noise from the noise row's worst figure, input-referred.
  localparam real NOISE = 0.36e-3;
  localparam int  NOISE_SEED = 11;
  localparam int  OFFSET_SEED = 5;
  localparam real SPAN = 20.0e-3;           // offsets spread over +/-SPAN
  localparam int  NOISY_SEARCHES = 120;
  localparam int  QUIET_SEARCHES = 24;

  // CODE RULE
  // A noiseless search must find the ideal code exactly. With noise a neighbouring code is also
  // accepted where the level at the trial that separates the two codes lies within NEIGHBOUR_SIGMAS
  // of the noise. Farther out a 16-sample majority goes wrong with a probability below 3e-6.
  localparam real NEIGHBOUR_SIGMAS = 1.5;

  // DIRECTED VOTES
  // Exactly 8 and exactly 9 ones among a bit's 16 counted samples, with the uncounted captures of
  // the slot set to the level that would turn the vote if they were counted.
  localparam logic [15:0] EIGHT_ONES = 16'b0101_0101_0101_0101;
  localparam logic [15:0] NINE_ONES  = 16'b1101_0101_0101_0101;

  // DUT AND MODEL
  logic       tclk = 1'b0, ck = 1'b0;
  logic       rst_n = 1'b0, start = 1'b0, trim_en = 1'b1;
  logic [5:0] fuse = 6'b000000;
  logic [5:0] dac, code;
  logic       half, done;
  logic       model_dout, model_doutb;
  logic       forced = 1'b0, forced_level = 1'b0;
  logic       dout;
  real        vin = 0.0;

  assign dout = forced ? forced_level : model_dout;

  hs_model #(
`include `CORNER_FILE
  ) model (
    .vin(vin), .ck(ck), .trim_en(trim_en), .half(half), .dac(dac), .dout(model_dout), .doutb(model_doutb)
  );

  hs_trim dut (
    .TCLK(tclk), .RST_N(rst_n), .START(start), .TRIM_EN(trim_en), .DOUT(dout), .FUSE(fuse),
    .DAC(dac), .HALF(half), .CODE(code), .DONE(done)
  );

  // CLOCKS
  initial forever begin
    #(PERIOD / 2.0) tclk = 1'b1;
    #(PERIOD / 2.0) tclk = 1'b0;
  end

  always @(tclk) ck <= #(CK_DELAY) tclk;

  // BOOKKEEPING
  int    cases = 0;
  int    failures = 0;
  int    neighbours = 0;
  string label;

  task automatic fail(input string what);
    failures++;
    $display("fail %s: %s", label, what);
  endtask

  task automatic next_edge();
    @(posedge tclk);
    #(SETTLE);
  endtask

  // REFERENCE
  function automatic real level_at(input real offset, input int trial);
    return offset + (2.0 * trial - 63.0) * model.DAC_STEP / 2.0 - model.HALF_STEP;
  endfunction

  // Noiseless search with the half step; forced_bit takes its decision from forced_clear.
  function automatic int ideal_code(input real offset, input int forced_bit = -1, input bit forced_clear = 1'b0);
    int trial = 0;
    for (int position = 5; position >= 0; position--) begin
      trial |= 1 << position;
      if (position == forced_bit ? forced_clear : level_at(offset, trial) > 0.0)
        trial &= ~(1 << position);
    end
    return trial;
  endfunction

  // SEARCH
  // START is raised just after an edge, so the next edge (edge 0) is the first to sample it high.
  // DONE may stay high from the previous search while the START synchroniser fills, then must be low
  // until it rises exactly at edge 124. A restart raises START again just after edge restart_after,
  // and the counting starts afresh from the edge that samples it.
  task automatic run_search(input int forced_bit = -1, input logic [15:0] pattern = '0, input int restart_after = -1,
                            output logic [5:0] trial);
    int  edge_count, slot_start, restarted;
    bit  risen = 1'b0;

    start = 1'b1;
    next_edge();
    edge_count = 0;
    restarted  = 0;
    slot_start = -1;
    if (forced_bit >= 0)
      slot_start = FIRST_SLOT + SLOT * (5 - forced_bit);

    while (edge_count < SEARCH_EDGES + 4) begin
      if (edge_count == 1)
        start = 1'b0;
      if (restart_after >= 0 && !restarted && edge_count == restart_after) begin
        start = 1'b1;
        restarted = 1;
        edge_count = -1;
      end

      // Forced DOUT for the capture at the next edge.
      if (slot_start >= 0 && edge_count >= slot_start && edge_count < slot_start + SLOT) begin
        int capture = edge_count + 1 - slot_start;
        forced = 1'b1;
        if (capture >= FIRST_COUNTED && capture < FIRST_COUNTED + SAMPLES)
          forced_level = pattern[SAMPLES - 1 - (capture - FIRST_COUNTED)];
        else
          forced_level = ($countones(pattern) < 9);
      end else
        forced = 1'b0;

      next_edge();
      edge_count++;

      if (half !== 1'b1)
        fail($sformatf("HALF is %b in trim mode after edge %0d", half, edge_count));
      if (edge_count >= 3 && edge_count < SEARCH_EDGES && done !== 1'b0)
        fail($sformatf("DONE is %b after edge %0d, before the search has ended", done, edge_count));
      if (edge_count == SEARCH_EDGES) begin
        if (done !== 1'b1)
          fail($sformatf("DONE is %b after edge %0d", done, SEARCH_EDGES));
        trial = dac;
        risen = 1'b1;
        if (code !== (trial ^ MID))
          fail($sformatf("CODE %b is not the trial code %b XOR 100000", code, trial));
      end
      if (edge_count > SEARCH_EDGES && done !== 1'b1)
        fail($sformatf("DONE fell after edge %0d", edge_count));
    end
    if (!risen)
      fail("the search never reached its last edge");
  endtask

  // Normal mode with the code blown as read.
  task automatic check_fused(input logic [5:0] trial);
    trim_en = 1'b0;
    fuse = code;
    #(SETTLE);
    if (dac !== trial)
      fail($sformatf("normal-mode DAC %b with FUSE = CODE = %b, not the trial code %b", dac, code, trial));
    if (half !== 1'b0)
      fail($sformatf("HALF is %b in normal mode", half));
    next_edge();
    trim_en = 1'b1;
    fuse = 6'b000000;
    repeat (4) next_edge();
  endtask

  task automatic check_code(input real offset, input logic [5:0] trial, input int ideal, input bit noisy);
    int  low, high;
    real between;
    low  = trial < ideal ? trial : ideal;
    high = trial < ideal ? ideal : trial;
    between = level_at(offset, high);
    if (trial == ideal)
      return;
    if (noisy && high - low == 1 && (between < 0.0 ? -between : between) <= NEIGHBOUR_SIGMAS * model.noise) begin
      neighbours++;
      return;
    end
    fail($sformatf("code %b at offset %.4f mV, ideal %b (level %.4f mV at trial %0d)", trial, offset * 1.0e3,
                   6'(ideal), between * 1.0e3, high));
  endtask

  task automatic one_case(input real offset, input real noise, input int forced_bit = -1,
                          input logic [15:0] pattern = '0, input int restart_after = -1);
    logic [5:0] trial;
    int         ideal;
    model.offset = offset;
    model.noise  = noise;
    next_edge();
    run_search(forced_bit, pattern, restart_after, trial);
    ideal = forced_bit >= 0 ? ideal_code(offset, forced_bit, $countones(pattern) >= 9) : ideal_code(offset);
    check_code(offset, trial, ideal, noise > 0.0);
    check_fused(trial);
    cases++;
    $display("case %s offset=%.4f trial=%b ideal=%b code=%b", label, offset * 1.0e3, trial, 6'(ideal), code);
  endtask

  // TESTER PROCEDURE
  // The tester raises START at its own phase and holds it two cycles, then reads at the datasheet's
  // edge 127 after the rise, where DONE must already be high: the first edge that samples START is the
  // first or, with a setup miss, the second after the rise.
  localparam int TESTER_READ_EDGE = 127;

  task automatic tester_case(input real offset, input real phase);
    logic [5:0] trial;
    int         ideal;
    model.offset = offset;
    model.noise  = 0.0;
    @(posedge tclk);
    #(phase);
    start = 1'b1;
    for (int edge_number = 1; edge_number <= TESTER_READ_EDGE; edge_number++) begin
      @(posedge tclk);
      if (edge_number == 2)
        #(SETTLE) start = 1'b0;
    end
    #(SETTLE);
    trial = code ^ MID;
    ideal = ideal_code(offset);
    if (done !== 1'b1)
      fail($sformatf("DONE is %b at the tester's read, edge %0d after START rose", done, TESTER_READ_EDGE));
    check_code(offset, trial, ideal, 1'b0);
    check_fused(trial);
    cases++;
    $display("case %s offset=%.4f trial=%b ideal=%b code=%b", label, offset * 1.0e3, trial, 6'(ideal), code);
  endtask

  // CASES
  initial begin
    real        offset;
    int         seed;

    seed = OFFSET_SEED;
    #1 model.seed = NOISE_SEED;
    repeat (3) next_edge();
    rst_n = 1'b1;
    repeat (2) next_edge();

    for (int index = 0; index < NOISY_SEARCHES; index++) begin
      label = $sformatf("noisy %0d", index);
      offset = -SPAN + 2.0 * SPAN * (index + $dist_uniform(seed, 0, 999999) / 1.0e6) / NOISY_SEARCHES;
      one_case(offset, NOISE);
    end

    for (int index = 0; index < QUIET_SEARCHES; index++) begin
      label = $sformatf("noiseless %0d", index);
      offset = -SPAN + 2.0 * SPAN * (index + $dist_uniform(seed, 0, 999999) / 1.0e6) / QUIET_SEARCHES;
      one_case(offset, 0.0);
    end

    for (int position = 5; position >= 0; position--) begin
      label = $sformatf("bit %0d with 8 ones of 16", position);
      one_case(-SPAN + 2.0 * SPAN * (5 - position + 0.25) / 6.0, 0.0, position, EIGHT_ONES);
      label = $sformatf("bit %0d with 9 ones of 16", position);
      one_case(-SPAN + 2.0 * SPAN * (5 - position + 0.75) / 6.0, 0.0, position, NINE_ONES);
    end

    label = "START again after edge 10";
    one_case(3.1e-3, NOISE, -1, '0, 10);
    label = "START again after edge 61";
    one_case(-7.3e-3, NOISE, -1, '0, 61);
    label = "START again after edge 120";
    one_case(12.9e-3, NOISE, -1, '0, 120);

    // Reset in the middle of a search that follows a finished one, so CODE and DONE hold a result.
    label = "reset during a search";
    model.offset = -9.7e-3;
    model.noise  = 0.0;
    start = 1'b1;
    next_edge();
    next_edge();
    start = 1'b0;
    repeat (70) next_edge();
    rst_n = 1'b0;
    #(SETTLE);
    if (dac !== MID || half !== 1'b0 || code !== 6'b000000 || done !== 1'b0)
      fail($sformatf("in reset DAC %b HALF %b CODE %b DONE %b", dac, half, code, done));
    repeat (3) next_edge();
    rst_n = 1'b1;
    repeat (SEARCH_EDGES + 8) begin
      next_edge();
      if (done !== 1'b0 || dac !== MID)
        fail($sformatf("after reset without START, DONE %b and DAC %b", done, dac));
    end
    one_case(-9.7e-3, NOISE);

    label = "tester, START 10 ps before an edge";
    tester_case(6.3e-3, PERIOD - 10.0);
    label = "tester, START mid-cycle";
    tester_case(-14.2e-3, PERIOD / 2.0);
    label = "tester, START 10 ps after an edge";
    tester_case(0.7e-3, 10.0);

    // The fuse path is held at mid-scale while RST_N is low, with or without TCLK.
    label = "fused part in reset";
    trim_en = 1'b0;
    fuse = 6'b011111;
    #(SETTLE);
    if (dac !== 6'b111111)
      fail($sformatf("normal-mode DAC %b with FUSE 011111", dac));
    rst_n = 1'b0;
    #(SETTLE);
    if (dac !== MID || half !== 1'b0)
      fail($sformatf("normal-mode DAC %b and HALF %b with RST_N low", dac, half));
    rst_n = 1'b1;
    fuse = 6'b000000;
    trim_en = 1'b1;

    $display("end cases=%0d failures=%0d neighbours=%0d", cases, failures, neighbours);
    $finish(0);
  end

endmodule
