# Sequencer clock gate

## 1 Design

The sequencer's flops load on the fall of CLK through two kit cells placed by hand. An and2b
passes CLK while PD is low, and the kit's clock gate cell (dlclkp) passes that clock while its
latch holds an enable of one. The enable is the inverse of READY, so the clock stops once READY
is high and starts again as soon as READY falls, whether PD, the power-on reset or the supply
monitor's GOOD pulls it down. The flops are negative-edge (dfrtn), so the latch is open while
CLK is low, right after the active edge, and closed through the next fall.

| Condition | Latch | Flops' clock |
|---|---|---|
| PD high | open, holds READY low | low, no edge |
| PD low, READY low | open while CLK is low | every CLK fall |
| PD low, READY high | holds zero | low, no edge |

## 2 Failure

The first gate kept the NAND of CLK and the inverted PD at the pin and put the dlclkp behind
it, with positive-edge flops. Its latch was closed for the whole of power-down, so after a
power-up from unknown flops it kept an unknown enable. The Icarus reset test of the mapped
netlist then gave 1202 unknown outputs and 427 wrong ones, all from the release of PD with an
unknown clock at the flops.

An OR of the latch's output with PD, to hold the flops' clock high through power-down, made
the latch open during power-down but raced PD's own fall. In the unit-delay reset test the OR
released one gate delay before the clock path rose, so a release with CLK low added an edge,
and the RTL bench and the reset test gave 2210 and 1344 wrong outputs.

## 3 Fix

The gate described above. The latch is open whenever PD is high, so it holds a known enable
when PD falls, and the flops' clock is low both during power-down and after a release with CLK
low, so the release brings no edge. An enable that rises at any time while READY is high waits
for the latch's open phase and gives a whole clock pulse. The reference model of the RTL bench
passes a CLK fall only if READY was low when CLK last rose, which is what the latch does.

With this gate the RTL bench (`python3 tools/run_seq_bench.py`) gave 227012 checks with no
failure, no gated clock edge in power-down and none in 10519 cycles with READY high. The reset
test gave 2061 trials with no failure and no unknown output. Three deliberate slips in scratch
copies of the RTL were each caught by the RTL bench: an enable tied high (10714 failures), a
settling count not restarted when GOOD falls (8479), and GOOD left out of the flop's clear
(35152).
