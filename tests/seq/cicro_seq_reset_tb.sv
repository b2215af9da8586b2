// ============================================================================
// cicro_seq_reset_tb.sv   reset test of the mapped sequencer netlist
// ============================================================================

`timescale 1ns / 1ps

module cicro_seq_reset_tb;

  // Flop count and the tasks force_flops and release_flops, written from the
  // mapped netlist by the bench script
  `include "cicro_seq_flops.vh"

  localparam real PERIOD       = 50.0;
  localparam int  SEED         = 4111;
  localparam int  X_TRIALS     = 12;
  localparam int  REPORT_LIMIT = 20;
  localparam int  BIAS         = 10;
  localparam int  FAST_LENGTH  = 12;
  localparam int  SETTLE       = 20;
  localparam int  FAST_START   = 2 + BIAS;
  localparam int  FAST_STOP    = FAST_START + FAST_LENGTH;
  localparam int  READY_START  = FAST_STOP + SETTLE;
  localparam int  STATES       = 1 << FLOPS;

  logic CLK  = 1'b0;
  logic PD   = 1'b0;
  logic RST  = 1'b0;
  logic GOOD = 1'b1;
  wire  EN;
  wire  FAST;
  wire  READY;

  int  seed              = SEED;
  int  unknown_outputs   = 0;
  int  gate_failures     = 0;
  int  recovery_failures = 0;
  int  gated_edges       = 0;
  int  samples           = 0;
  int  trials            = 0;
  real pd_rise_time      = 0.0;

  cicro_seq dut (.CLK(CLK), .PD(PD), .RST(RST), .GOOD(GOOD), .EN(EN), .FAST(FAST), .READY(READY));

  always #(PERIOD / 2) CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------
  function automatic real uniform(input real low, input real high);
    int draw;
    draw = $random(seed);
    return low + (high - low) * ((draw & 32'h7fffffff) / 2147483648.0);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($floor(uniform(0.0, 1.0) * (high - low + 1)));
  endfunction

  task automatic report(input string text);
    if (gate_failures + recovery_failures + unknown_outputs <= REPORT_LIMIT)
      $display("FAIL %0.3f ns  %s", $realtime, text);
  endtask

  // Each output sample that is x or z counts once
  task automatic sample(input string when);
    samples++;
    if ($isunknown(EN))    begin unknown_outputs++; report({when, ": EN unknown"}); end
    if ($isunknown(FAST))  begin unknown_outputs++; report({when, ": FAST unknown"}); end
    if ($isunknown(READY)) begin unknown_outputs++; report({when, ": READY unknown"}); end
  endtask

  task automatic expect_outputs(input string when, input logic [2:0] wanted);
    sample(when);
    if ({EN, FAST, READY} !== wanted) begin
      gate_failures++;
      report($sformatf("%s: EN FAST READY = %b%b%b, expected %b", when, EN, FAST, READY, wanted));
    end
  endtask

  function automatic logic [2:0] expected(input int edges);
    return {edges >= 2, edges >= FAST_START && edges < FAST_STOP, edges >= READY_START};
  endfunction

  task automatic wait_phase(input real low, input real high);
    @(negedge CLK);
    #(uniform(low, high));
  endtask

  // Clock stop: no edge may reach the flops once PD is high
  always @(posedge PD) pd_rise_time = $realtime;
  always @(dut.clock_gated) begin
    #0.001;
    if (PD && $realtime - pd_rise_time > 5.0) begin
      gated_edges++;
      gate_failures++;
      report("gated clock toggles in power-down");
    end
  end

  // --------------------------------------------------------------------------
  // Trial steps
  // --------------------------------------------------------------------------
  // The state enters through the flops' D pins on one active edge. A short
  // monitor dip first opens the clock gate, which READY may have closed.
  task automatic load_state(input logic [FLOPS-1:0] state, input bit unknown);
    wait_phase(5.0, 20.0);
    GOOD = 1'b0;
    #2 GOOD = 1'b1;
    force_flops(state, unknown);
    @(negedge CLK);
    #5 release_flops();
  endtask

  task automatic reset_and_run(input int kind, input string name);
    int cycles;

    wait_phase(0.0, PERIOD - 0.001);
    case (kind)
      0: PD = 1'b1;
      1: RST = 1'b1;
      default: begin PD = 1'b1; RST = 1'b1; end
    endcase

    // Reset held: outputs low and known from 10 ns on
    #10;
    cycles = pick(1, 3);
    repeat (cycles * 10) begin
      expect_outputs({name, " in reset"}, 3'b000);
      #5;
    end

    // Release between active edges, then the whole sequence
    wait_phase(5.0, 45.0);
    PD  = 1'b0;
    RST = 1'b0;
    #3 expect_outputs({name, " at release"}, 3'b000);
    for (int edges = 1; edges <= READY_START + 3; edges++) begin
      @(negedge CLK);
      @(posedge CLK);
      expect_outputs($sformatf("%s, %0d edges after release", name, edges), expected(edges));
    end
  endtask

  // Without reset, any state must reach READY within one full sequence
  task automatic recover(input logic [FLOPS-1:0] state);
    bit reached;
    reached = 1'b0;
    for (int edges = 0; edges < READY_START + 4; edges++) begin
      @(posedge CLK);
      sample($sformatf("recovery from %b", state));
      reached = READY === 1'b1;
      @(negedge CLK);
    end
    if (!reached) begin
      recovery_failures++;
      report($sformatf("state %b did not reach READY without reset", state));
    end
  endtask

  // --------------------------------------------------------------------------
  // Main sequence
  // --------------------------------------------------------------------------
  initial begin
    logic [FLOPS-1:0] state;

    // Flops unknown from time zero
    reset_and_run(0, "power-up");
    trials++;

    for (int trial = 0; trial < X_TRIALS; trial++) begin
      load_state('0, 1'b1);
      reset_and_run(trial % 3, $sformatf("unknown start %0d", trial));
      trials++;
    end

    // Every state of the flops, used and unused
    for (int index = 0; index < STATES; index++) begin
      state = index;
      load_state(state, 1'b0);
      reset_and_run((index + pick(0, 2)) % 3, $sformatf("start %b", state));
      trials++;
    end

    for (int index = 0; index < STATES; index++) begin
      state = index;
      load_state(state, 1'b0);
      recover(state);
      trials++;
    end

    PD = 1'b1;
    repeat (10) @(negedge CLK);

    $display("trials = %0d", trials);
    $display("samples = %0d", samples);
    $display("gated_clock_edges_in_power_down = %0d", gated_edges);
    $display("recovery_failures = %0d", recovery_failures);
    $display("gate_failures = %0d", gate_failures + recovery_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
