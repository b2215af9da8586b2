// ============================================================================
// cicro_seq_tb.sv   self-checking RTL testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Reference model
// ----------------------------------------------------------------------------
// Counts the CLK falls seen with the reset released. The sequencer's flops
// load on the fall of CLK through its clock gate, whose latch is open while
// CLK is low and passes a fall only if READY was low when CLK last rose.
// good_seen follows GOOD as the sequencer's own flop does: cleared at once,
// set again at the next fall that passes.
module cicro_seq_model #(
  parameter int BIAS_CYCLES   = 10,
  parameter int FAST_CYCLES   = 12,
  parameter int SETTLE_CYCLES = 20
) (
  input  logic CLK,
  input  logic PD,
  input  logic RST,
  input  logic GOOD,
  output logic EN,
  output logic FAST,
  output logic READY
);

  localparam int SYNC_EDGES = 2;
  localparam int FAST_START = SYNC_EDGES + BIAS_CYCLES;
  localparam int FAST_STOP  = FAST_START + FAST_CYCLES;

  int edges     = 0;
  int settled   = 0;
  bit good_seen = 1'b0;
  bit gate_open = 1'b1;

  always @(posedge CLK or negedge PD)
    if (!PD && CLK)
      gate_open = !READY;

  always @(negedge CLK or posedge PD or posedge RST) begin
    if (PD || RST) begin
      edges   <= 0;
      settled <= 0;
    end else if (gate_open) begin
      if (edges < FAST_STOP)
        edges <= edges + 1;
      else if (!good_seen)
        settled <= 0;
      else if (settled < SETTLE_CYCLES)
        settled <= settled + 1;
    end
  end

  always @(negedge CLK or posedge PD or posedge RST or negedge GOOD) begin
    if (PD || RST || !GOOD)
      good_seen <= 1'b0;
    else if (gate_open)
      good_seen <= 1'b1;
  end

  assign EN    = edges >= SYNC_EDGES;
  assign FAST  = edges >= FAST_START && edges < FAST_STOP;
  assign READY = edges >= FAST_STOP && settled >= SETTLE_CYCLES && good_seen;

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------
module cicro_seq_tb;

  localparam real PERIOD         = 50.0;
  localparam int  VARIANTS       = 5;
  localparam int  SEED           = 1729;
  localparam int  EPISODES       = 400;
  localparam int  UPSETS         = 300;
  localparam int  DIPS           = 300;
  localparam int  REPORT_LIMIT   = 20;

  // Default counts, as used for the state classes of the upset test
  localparam int  BIAS_DEFAULT   = 10;
  localparam int  FAST_DEFAULT   = 12;
  localparam int  SETTLE_DEFAULT = 20;
  localparam int  SETTLE_LAST    = BIAS_DEFAULT + SETTLE_DEFAULT - 1;
  localparam int  READY_DEFAULT  = 2 + BIAS_DEFAULT + FAST_DEFAULT + SETTLE_DEFAULT;

  logic CLK  = 1'b0;
  logic PD   = 1'b0;
  logic RST  = 1'b0;
  logic GOOD = 1'b1;

  logic [VARIANTS-1:0] en;
  logic [VARIANTS-1:0] fast;
  logic [VARIANTS-1:0] ready;
  logic [VARIANTS-1:0] en_model;
  logic [VARIANTS-1:0] fast_model;
  logic [VARIANTS-1:0] ready_model;

  int  seed         = SEED;
  int  failures     = 0;
  int  checks       = 0;
  int  gated_edges  = 0;
  int  ready_edges  = 0;
  int  ready_cycles = 0;
  bit  default_free = 1'b0;
  real pd_rise_time = 0.0;

  // --------------------------------------------------------------------------
  // Sequencers and models
  // --------------------------------------------------------------------------
  cicro_seq #(10, 12, 20) dut_default (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en[0]), .FAST(fast[0]), .READY(ready[0]));
  cicro_seq_model #(10, 12, 20) model_default (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en_model[0]), .FAST(fast_model[0]), .READY(ready_model[0]));

  cicro_seq #(3, 5, 7) dut_short (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en[1]), .FAST(fast[1]), .READY(ready[1]));
  cicro_seq_model #(3, 5, 7) model_short (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en_model[1]), .FAST(fast_model[1]), .READY(ready_model[1]));

  cicro_seq #(1, 1, 1) dut_single (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en[2]), .FAST(fast[2]), .READY(ready[2]));
  cicro_seq_model #(1, 1, 1) model_single (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en_model[2]), .FAST(fast_model[2]), .READY(ready_model[2]));

  cicro_seq #(20, 4, 6) dut_long_bias (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en[3]), .FAST(fast[3]), .READY(ready[3]));
  cicro_seq_model #(20, 4, 6) model_long_bias (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en_model[3]), .FAST(fast_model[3]), .READY(ready_model[3]));

  // FAST_CYCLES alone sets the counter width, at a power of two
  cicro_seq #(3, 16, 7) dut_long_fast (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en[4]), .FAST(fast[4]), .READY(ready[4]));
  cicro_seq_model #(3, 16, 7) model_long_fast (
    .CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(en_model[4]), .FAST(fast_model[4]), .READY(ready_model[4]));

  // --------------------------------------------------------------------------
  // Clock and checks
  // --------------------------------------------------------------------------
  always #(PERIOD / 2) CLK = ~CLK;

  function automatic real uniform(input real low, input real high);
    int draw;
    draw = $random(seed);
    return low + (high - low) * ((draw & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($floor(uniform(0.0, 1.0) * (high - low + 1)));
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %0.3f ns  %s", $realtime, text);
  endtask

  task automatic compare(input string when);
    for (int variant = 0; variant < VARIANTS; variant++) begin
      if (variant != 0 || !default_free) begin
        checks++;
        if ({en[variant], fast[variant], ready[variant]} !==
            {en_model[variant], fast_model[variant], ready_model[variant]})
          fail($sformatf("%s variant %0d: EN FAST READY = %b%b%b, model %b%b%b", when, variant,
                         en[variant], fast[variant], ready[variant],
                         en_model[variant], fast_model[variant], ready_model[variant]));
      end
    end
  endtask

  // Cycle by cycle, half a period after each active edge
  always @(posedge CLK) compare("cycle");

  // A counter-range upset leaves the outputs to the flops until the next
  // edge that passes the clock gate
  always @(negedge dut_default.clock_gated) #0.001 default_free = 1'b0;

  // Clock stop: no edge may reach the flops once PD is high
  always @(posedge PD) pd_rise_time = $realtime;
  always @(dut_default.clock_gated) begin
    #0.001;
    if (PD && $realtime - pd_rise_time > 0.0015) begin
      gated_edges++;
      fail("gated clock toggles in power-down");
    end
  end

  // Clock stop: no edge may reach the flops while READY is high. The reset
  // races the gate in a zero-delay model, so edges under reset are left out.
  always @(negedge dut_default.clock_gated) begin
    if (ready[0] === 1'b1 && !PD && !RST) begin
      ready_edges++;
      fail("gated clock edge with READY high");
    end
  end

  always @(negedge CLK) if (ready[0] === 1'b1) ready_cycles++;

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------
  // Releases keep 1 ns from the active edge, where a zero-delay model races.
  task automatic wait_phase(input real low, input real high);
    @(negedge CLK);
    #(uniform(low, high));
  endtask

  task automatic assert_reset(input int kind);
    wait_phase(0.0, PERIOD - 0.001);
    case (kind)
      0: PD = 1'b1;
      1: RST = 1'b1;
      default: begin
        PD = 1'b1;
        #(uniform(0.0, PERIOD * 2));
        RST = 1'b1;
      end
    endcase
    #1 compare("reset");
  endtask

  task automatic release_reset(input int kind);
    if (kind == 2 && pick(0, 1) == 1) begin
      wait_phase(1.0, PERIOD - 1.0);
      RST = 1'b0;
    end else if (kind == 2) begin
      wait_phase(1.0, PERIOD - 1.0);
      PD = 1'b0;
    end
    wait_phase(1.0, PERIOD - 1.0);
    PD  = 1'b0;
    RST = 1'b0;
    #1 compare("release");
  endtask

  task automatic short_pulse();
    wait_phase(0.0, PERIOD - 0.001);
    if (pick(0, 1) == 0) PD = 1'b1; else RST = 1'b1;
    #(uniform(0.2, 20.0));
    compare("pulse");
    // Keep the pulse's end clear of the active edge as well
    if ($realtime - $floor($realtime / PERIOD) * PERIOD > PERIOD - 1.0)
      #2;
    PD  = 1'b0;
    RST = 1'b0;
  endtask

  // GOOD low for part of a cycle or for many cycles, its rise kept clear of
  // the active edge
  task automatic good_dip();
    wait_phase(1.0, PERIOD - 1.0);
    GOOD = 1'b0;
    #0.5 compare("monitor fall");
    if (pick(0, 2) == 0) begin
      #(uniform(0.2, 20.0));
      if ($realtime - $floor($realtime / PERIOD) * PERIOD > PERIOD - 1.0)
        #2;
    end else begin
      run_cycles(pick(1, 30));
      wait_phase(1.0, PERIOD - 1.0);
    end
    GOOD = 1'b1;
    #0.5 compare("monitor return");
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(negedge CLK);
  endtask

  // --------------------------------------------------------------------------
  // Upsets of the default sequencer
  // --------------------------------------------------------------------------
  function automatic bit legal_state(input logic [8:0] state);
    logic       sync_first, sync_second, fast_phase, ready_phase;
    logic [4:0] count;
    {sync_first, sync_second, fast_phase, ready_phase, count} = state;
    if (state == '0)
      return 1'b1;
    if (sync_first && !sync_second && !fast_phase && !ready_phase && count == 0)
      return 1'b1;
    if (!(sync_first && sync_second))
      return 1'b0;
    if (!fast_phase && !ready_phase)
      return count <= SETTLE_LAST;
    if (fast_phase && !ready_phase)
      return count < FAST_DEFAULT;
    return !fast_phase && ready_phase;
  endfunction

  function automatic bit control_unused(input logic [8:0] state);
    logic       sync_first, sync_second, fast_phase, ready_phase;
    logic [4:0] count;
    {sync_first, sync_second, fast_phase, ready_phase, count} = state;
    return (sync_second && !sync_first) ||
           (!sync_second && (fast_phase || ready_phase || count != 0)) ||
           (fast_phase && ready_phase);
  endfunction

  task automatic upset(output logic [8:0] state);
    do
      state = $random(seed);
    while (legal_state(state));

    wait_phase(1.0, PERIOD - 1.0);
    dut_default.sync_first  = state[8];
    dut_default.sync_second = state[7];
    dut_default.fast_phase  = state[6];
    dut_default.ready_phase = state[5];
    dut_default.count       = state[4:0];

    // Start over: the next edge clears the state, two more raise EN
    model_default.edges   = -1;
    model_default.settled = 0;
    default_free = !control_unused(state);
    #1;
    if (control_unused(state) && {en[0], fast[0], ready[0]} !== 3'b000)
      fail($sformatf("unused state %b drives EN FAST READY = %b%b%b", state,
                     en[0], fast[0], ready[0]));
    checks++;
  endtask

  // --------------------------------------------------------------------------
  // Main sequence
  // --------------------------------------------------------------------------
  initial begin
    logic [8:0] state;
    int         kind;

    // Power-up with the power-on reset high
    #1 RST = 1'b1;
    run_cycles(3);
    release_reset(1);
    run_cycles(READY_DEFAULT + 25);

    // Power-down with the clock running
    assert_reset(0);
    run_cycles(40);
    release_reset(0);
    run_cycles(READY_DEFAULT + 5);

    // Random resets at random phases
    for (int episode = 0; episode < EPISODES; episode++) begin
      kind = pick(0, 2);
      assert_reset(kind);
      if (pick(0, 3) == 0)
        #(uniform(0.5, 20.0));
      else
        run_cycles(pick(1, 4));
      release_reset(kind);
      if (pick(0, 4) == 0)
        short_pulse();
      if (pick(0, 3) == 0) begin
        run_cycles(pick(0, READY_DEFAULT + 4));
        good_dip();
      end
      if (pick(0, 1) == 0)
        run_cycles(pick(0, READY_DEFAULT + 4));
      else
        run_cycles(READY_DEFAULT + pick(5, 30));
    end

    // Monitor dips in every phase, READY high included
    for (int dip = 0; dip < DIPS; dip++) begin
      if (pick(0, 5) == 0) begin
        assert_reset(pick(0, 2));
        run_cycles(pick(1, 3));
        release_reset(pick(0, 1));
      end
      run_cycles(pick(0, READY_DEFAULT + 30));
      good_dip();
    end
    run_cycles(READY_DEFAULT + 5);

    // Unused states while running
    for (int trial = 0; trial < UPSETS; trial++) begin
      upset(state);
      run_cycles(pick(1, 3) == 1 ? READY_DEFAULT + 6 : pick(1, 12));
    end

    assert_reset(0);
    run_cycles(4);

    $display("checks = %0d", checks);
    $display("gated_clock_edges_in_power_down = %0d", gated_edges);
    $display("ready_cycles = %0d", ready_cycles);
    $display("gated_clock_edges_with_ready = %0d", ready_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
