// ============================================================================
// cicro_seq.sv   CICRO wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module cicro_seq #(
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

  // Settling counts on from BIAS_CYCLES, so bias and settling share the
  // counter without a phase bit. Comparisons are made at 32 bits, because a
  // count equal to 2**WIDTH would wrap to zero at the counter's width.
  localparam int SETTLE_FIRST = BIAS_CYCLES;
  localparam int SETTLE_LAST  = BIAS_CYCLES + SETTLE_CYCLES - 1;
  localparam int SPAN         = (FAST_CYCLES > SETTLE_LAST + 1) ? FAST_CYCLES : SETTLE_LAST + 1;
  localparam int WIDTH        = (SPAN > 1) ? $clog2(SPAN) : 1;

  if (BIAS_CYCLES < 1 || FAST_CYCLES < 1 || SETTLE_CYCLES < 1) begin : counts_check
    $error("cicro_seq: every count must be at least one cycle");
  end

  // --------------------------------------------------------------------------
  // Clock stop and reset
  // --------------------------------------------------------------------------
  // Kit cells by hand, so that synthesis can neither drop the gates nor fold
  // them into the flops. The flops load on the fall of the gated clock,
  // which is the fall of CLK. PD holds the AND low, so no flop sees an edge
  // whatever CLK does, and the gate's latch stays open with READY low. The
  // latch then closes the clock while READY is high and GOOD holds.
  //
  // The latch is open while CLK is low, so it holds a known level from
  // power-down on, and neither the release of PD nor an enable that rises
  // at any time can bring an edge that the counts do not expect.
  logic clock_running;
  logic clock_gated;
  logic clock_enable;
  logic reset;
  logic good_clear;

  sky130_fd_sc_hd__and2b_1  pd_gate    (.A_N(PD), .B(CLK), .X(clock_running));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clock_running), .GATE(clock_enable),
                                        .GCLK(clock_gated));

  assign reset      = PD | RST;
  assign good_clear = reset | ~GOOD;

  // --------------------------------------------------------------------------
  // Supply monitor
  // --------------------------------------------------------------------------
  // GOOD low clears good_seen at once, which drops READY and opens the clock
  // gate. good_seen returns at the first edge with GOOD high, and the
  // settling count starts over from there.
  logic good_seen;

  always_ff @(negedge clock_gated or posedge good_clear) begin
    if (good_clear)
      good_seen <= 1'b0;
    else
      good_seen <= 1'b1;
  end

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  logic             sync_first;
  logic             sync_second;
  logic             fast_phase;
  logic             ready_phase;
  logic [WIDTH-1:0] count;

  logic             sync_first_next;
  logic             sync_second_next;
  logic             fast_phase_next;
  logic             ready_phase_next;
  logic [WIDTH-1:0] count_next;

  logic             counting;
  logic             settling;
  logic             unused;

  // Unused states, sent back to the start at the next edge
  always_comb begin
    counting = sync_first & sync_second;
    settling = counting & !fast_phase & (ready_phase | count >= SETTLE_FIRST);
    unused   = 1'b0;

    if (sync_second && !sync_first)
      unused = 1'b1;
    if (!sync_second && (fast_phase || ready_phase || count != '0))
      unused = 1'b1;
    if (fast_phase && ready_phase)
      unused = 1'b1;
    if (counting && fast_phase && !ready_phase && count >= FAST_CYCLES)
      unused = 1'b1;
    if (counting && !fast_phase && !ready_phase && count > SETTLE_LAST)
      unused = 1'b1;
  end

  // Next state
  always_comb begin
    sync_first_next  = 1'b1;
    sync_second_next = sync_first;
    fast_phase_next  = fast_phase;
    ready_phase_next = ready_phase;
    count_next       = count;

    if (unused) begin
      sync_first_next  = 1'b0;
      sync_second_next = 1'b0;
      fast_phase_next  = 1'b0;
      ready_phase_next = 1'b0;
      count_next       = '0;
    end else if (settling && !good_seen) begin
      ready_phase_next = 1'b0;
      count_next       = WIDTH'(SETTLE_FIRST);
    end else if (counting && fast_phase) begin
      if (count == FAST_CYCLES - 1) begin
        fast_phase_next = 1'b0;
        count_next      = WIDTH'(SETTLE_FIRST);
      end else begin
        count_next = count + 1'b1;
      end
    end else if (counting && !ready_phase) begin
      if (count == BIAS_CYCLES - 1) begin
        fast_phase_next = 1'b1;
        count_next      = '0;
      end else if (count == SETTLE_LAST) begin
        ready_phase_next = 1'b1;
      end else begin
        count_next = count + 1'b1;
      end
    end
  end

  always_ff @(negedge clock_gated or posedge reset) begin
    if (reset) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      fast_phase  <= 1'b0;
      ready_phase <= 1'b0;
      count       <= '0;
    end else begin
      sync_first  <= sync_first_next;
      sync_second <= sync_second_next;
      fast_phase  <= fast_phase_next;
      ready_phase <= ready_phase_next;
      count       <= count_next;
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  // Kit cells by hand again, because synthesis would otherwise share the
  // decode with the next-state logic and open paths that can pulse. In
  // every used state at most one of fast_phase and ready_phase is high and
  // a single input of each gate moves at an edge, so no output can pulse
  // high, neither at an edge nor while the reset clears the flops. The
  // unused state with both phases high reads as power-down.
  logic phase_valid;
  logic ready_state;
  logic ready_n;

  sky130_fd_sc_hd__nand2_1 phase_check  (.A(fast_phase), .B(ready_phase), .Y(phase_valid));
  sky130_fd_sc_hd__and3_1  en_decode    (.A(sync_first), .B(sync_second), .C(phase_valid),
                                         .X(EN));
  sky130_fd_sc_hd__and4b_1 fast_decode  (.A_N(ready_phase), .B(sync_first), .C(sync_second),
                                         .D(fast_phase), .X(FAST));
  sky130_fd_sc_hd__and4b_1 ready_decode (.A_N(fast_phase), .B(sync_first), .C(sync_second),
                                         .D(ready_phase), .X(ready_state));
  sky130_fd_sc_hd__nand2_1 ready_gate   (.A(ready_state), .B(good_seen), .Y(ready_n));
  sky130_fd_sc_hd__inv_2   ready_driver (.A(ready_n), .Y(READY));

  // The clock runs whenever READY is low, so any state, used or not, moves
  // on. Only a legal READY state stops it.
  assign clock_enable = ready_n;

endmodule
