===============================
CICRO Design Review Findings
===============================

1 Scope
=======

The plan of the buffer was reviewed before design by reviewers who had no part in it, and a
second reading of the plan added two cases on the power-on reset. Further faults were found
while the blocks were simulated, and the supply monitor that fixed one of them was worked
through in the same way. The first whole circuit was then reviewed against its runs, and its
cases are in section 7. The circuit with the OTA drawn was reviewed once more, and its cases
are in section 8. The output trim, later work that changes the architecture, was reviewed as a
plan in the same way, and its cases are in section 9. Every case is listed below with its fix
and the run that covers it.

The figures of sections 2 to 6 come from the run that closed each case, on the first circuit
with every block on schematic transistors (``signoff run signoff/cicro.toml`` of that
revision unless the row names another run). Sections 7 and 8 give the figures of the revisions
that closed their cases, with the OTA drawn and extracted, and the datasheet those of the present
revision.

2 Findings of the plan review
=============================

The table below gives each finding of the plan review, the test or run that covers it, and
that run's result.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - pfet_01v8 pair has no headroom at ss, 1.62 V, -40 C with a 0.5 V input
     - serious
     - pfet_01v8_lvt pair, headroom at ss_cold as a sizing constraint, lvt core in the reference
     - ``error``, ``noise`` and ``wake`` at ss_cold: -7.55 to +5.36 mV, 32.9 nV/rtHz, 0.948 us.
       ``loop`` prints M5's VSD less its Vdsat at ss_cold: 211 mV
   * - R2
     - M6's current vanishes at ss_cold with a strong-inversion reference
     - serious
     - weak-inversion reference on res_high_po, I7 = 2.6 (Iload + Idiv), 5 kOhm divider arms
     - ``loop`` prints M6's current: 96 uA at ss_cold, 202 uA at tt, 230 uA at ss_hot,
       372 uA at ff_hot (at least 40 uA). ``output_error`` at ss_cold is met
   * - R3
     - the sizing problem is degenerate with equalities alone
     - serious
     - inequality constraints of the first reference's Section 3 in ``tools/size_ota.py``
     - ``tests/test_size_ota.py`` sizes the project's case and prints each slack. All slacks
       are positive, and the schematic carries the tool's rounded sizes
   * - R4
     - the clock toggles cells in power-down
     - serious
     - NAND of CLK and the inverted PD ahead of every flop
     - ``powerdown`` at ff_hot, sequencer on transistors, clock running: 0.143 uA in all
   * - R5
     - sequencer leakage at 125 C
     - serious
     - nine flops and one counter, leakage measured on transistors
     - ``powerdown`` prints the sequencer's share at ff_hot: 0.050 uA against its 0.5 uA
       budget, so no supply header is fitted
   * - R6
     - no power-on reset, so the flops power up at random
     - serious
     - power-on reset in ``cicro_pdsw`` with no static current, ORed with PD, unused states
       decode as power-down
     - ``powerup`` (5 us ramp, PD low): READY rises with VOUT within 0.010 mV of its final
       value at every corner. The RTL bench starts from every state, with no failure
   * - R7
     - phase margin at ss_cold with N1's capacitance
     - moderate
     - Cc from the closed form at the corner that needs most, with N1's capacitance
     - ``phase_margin``: 77.9 deg at ss_cold into 10 pF, 71.4 deg worst (ff_hot, 10 pF), after
       the loop bench's injection sign was corrected
   * - R8
     - A0 with the loaded second stage
     - moderate
     - A0 at ss_cold, ss_hot and ff_hot as sizing constraints
     - ``loop`` prints the loop gain at 10 Hz: 53.6 to 56.1 dB. The A0 line was rebudgeted
       from 66 to 60 dB (see the design note on the sizing budget), and ``output_error`` is
       met at every corner
   * - R9
     - wake-up budget inconsistent, PBIAS load ignored
     - moderate
     - counted bias interval, start-up kick on PBIAS (removed under R12), L5 of 1 um at most
     - ``wake_time`` at ss_cold: 0.948 us. ``function_ready``: READY rises 2.19 us after PD
       falls at every corner, with VOUT within 2.4e-6 mV of final (ff_hot)
   * - R10
     - start-up on the whole macro too long for CI
     - moderate
     - ``startup`` runs the core under a 100 us ramp with no clock
     - ``bias_startup``: 7.05 to 15.5 uA at the four corners, about 2 s a run

3 Cases of the second reading
=============================

The second reading raised two cases on the power-on reset. The table below gives what was
found for each.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - a 100 us supply ramp with PD low gives no valid reset, and READY can rise before VOUT
       has settled
     - serious
     - the reset follows the supply through a threshold before its delay starts, and READY
       passes through a supply monitor on VREF (``cicro_uvlo``) that holds it low below about
       1.44 V
     - ``powerup_slow_ready`` (100 us ramp, ss_cold): READY rises at 1.453 V with VOUT
       0.115 mV from final. All four corners in section 5. CI now runs a shorter slow ramp
       (0.6 V, then 25 us), on which the reset still falls 1.7 us too early for the count
       alone (design note on the sign-off run time)
   * - S2
     - with a supply header fitted, the sequencer powers up after its reset has gone
     - serious
     - no header is fitted (R5). Any later header must hold the reset and the output clamps
       from always-on logic until the switched supply is up, and ``cicro_pdsw`` then needs PD
       and READY ports
     - not built, and listed as open

4 Faults found in simulation
============================

The faults below were found while the blocks were simulated, and each has a design note.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - input pair in triode at ff, 1.98 V, 125 C, loop gain 23 to 27 dB
     - serious
     - nfet_01v8_lvt mirror and driver, pair bodies at VDD, pair saturation at ff_hot as a
       sizing constraint
     - ``loop`` at ff_hot: loop gain 53.6 dB, M1's VSD less its Vdsat 240 mV
   * - D2
     - lvt M5, M7 and FAST copies leak 2.75 uA in power-down at ff_hot
     - serious
     - pfet_01v8 for every PBIAS device, PBIAS from its own branch of the reference
     - ``powerdown_current`` at ff_hot: 0.143 uA
   * - D3
     - the mirror's noise was left out of the thermal budget, 52 nV/rtHz at ss_hot
     - serious
     - mirror noise in the sizing objective, wide pair near weak inversion
     - ``output_noise``: 42.1 nV/rtHz at ss_hot, 32.9 to 42.1 over the corners
   * - D4
     - transistor-level flops miscount in ngspice at steps of 1 ns or more, and with
       trapezoidal 0.5 ns steps on a ramping supply
     - moderate
     - every bench with the sequencer on transistors runs ``tran 0.5n`` with Gear integration
       and reltol 1e-4
     - ``wake``: READY 2.19 us after PD falls at every corner, as the RTL bench predicts. A
       scratch deck that ramps VDD in the READY state holds its count to the end

5 Slow supply ramp
==================

The case S1 was first run on the whole macro with a 100 us ramp from 0 V to the corner's
supply, PD low and the clock running (``make powerup-slow``). In that run, made before the
supply monitor and before the change of D4, the reset fell at 0.82 to 1.09 V of supply and
READY rose at 0.87 to 1.13 V with VOUT at 0.17 to 0.46 V. The output needs 1.15 V (ss_hot) to
1.27 V (ss_cold) of supply to be within 1 mV of its final value, and a level taken from device
thresholds spreads too far over process and temperature to fall between that and 1.62 V at
every corner. The design note on READY on a slow supply ramp gives the sweep.

READY is now qualified by ``cicro_uvlo``, which compares a res_high_po tap of VDD with VREF.
The table below gives ``make powerup-slow`` on this revision, all four corners, Gear steps of
0.5 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - RST falls at VDD of
     - READY rises at VDD of
     - VOUT from final when READY rises
   * - tt
     - 0.99 V
     - 1.442 V
     - 0.201 mV
   * - ss_cold
     - 1.09 V
     - 1.453 V
     - 0.115 mV
   * - ss_hot
     - 0.87 V
     - 1.429 V
     - 0.098 mV
   * - ff_hot
     - 0.82 V
     - 1.440 V
     - 0.242 mV

The reset still falls where it did, and the sequencer counts through its wake-up while the
supply is low, so EN and the loop are on well before the monitor passes READY. A run takes 27
to 37 minutes a corner, so CI holds the row at ss_cold alone, the corner that needs the most
supply for regulation.

6 Review of the supply monitor
==============================

The supply monitor changed the macro's blocks, so its plan was worked through like the first
one. The table below gives each case and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - U1
     - at low supply the comparator's pair and tail have no headroom and CO floats, so GOOD can
       read high
     - serious
     - MR holds CO at VDD while EN is low, and MP sources a small current into CO from PBIAS
     - ``uvlo`` (the core on a 100 us ramp, EN and RDYIN released as soon as RST falls), 30
       seeds at each of the four corners: READY rose at 1.402 V at the lowest. In a scratch
       deck with EN high from 0 V, which the macro never does, one sample of 30 at tt raised
       READY at 0.71 V
   * - U2
     - the trip spreads with mismatch past 1.62 V or below the supply that regulation needs
     - serious
     - the tap ratio is set by two long res_high_po strips, and the pair is 16 um2 a device
     - the same run: rising trip 1.402 to 1.497 V, sigma 17 to 19 mV, falling trip 39 to
       46 mV lower. ``supply_monitor_trip`` holds mean and 3 sigma within 1.30 to 1.55 V at tt
       and ss_cold: 1.390 to 1.508 V
   * - U3
     - the monitor draws current in power-down
     - moderate
     - the tap's footer and the tail are off with EN and PBIAS
     - ``powerdown_current`` at ff_hot: 0.143 uA, of which the core draws 0.093 uA against
       0.083 uA before the monitor
   * - U4
     - VREF is late on the supply ramp, so GOOD trips early against a low reference
     - moderate
     - a second comparator holds GOOD low while VREF is below 0.18 VDD (R13)
     - ``brownout`` at tt, see R13
   * - U5
     - after a brown-out below the falling trip, READY returns with no settling count
     - moderate
     - GOOD goes to the sequencer, which restarts its settling count (R13)
     - ``brownout`` at tt, see R13

7 Review of the first circuit
=============================

The first circuit was reviewed as a whole against its runs. The table below gives each case,
its fix and the run of this revision that covers it. Figures come from ``signoff run
signoff/cicro.toml`` on this revision, with the OTA extracted from its layout, every other
analog block on schematic transistors and the routed sequencer, unless the row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R11
     - on another machine the sizing test compared the optimiser's constraint values with the
       committed record bit for bit, and failed in the fourteenth digit
     - serious
     - drawn sizes and met flags compared exactly, computed values within a relative 1e-6
     - pytest on this machine (68 passed), and ``.ci/run`` on a clean clone with an empty HOME
   * - R12
     - on release of PD the start-up kick drove M7 to milliamperes while M6 was still off, and
       the output peaked at 1.23 to 1.58 V. The FAST legs then stepped it by 50 to 75 mV
     - serious
     - the output is held with M6 as a diode on M7 (MD in ``cicro_pdsw``) from EN until FAST,
       the PBIAS kick and the FAST legs are removed, and the start-up's MS1 is made weak so
       that NBIAS does not overshoot
     - ``wake_overshoot`` (peak less final, at most 10 mV): 0.021 mV at the most (ff_hot).
       ``wake_time``: 0.721 to 0.950 us. ``dip``: the reference restarts after a 5 us dip to
       any level down to 0 V with EN high, 7.05 uA at the least
   * - R13
     - a supply dip below the falling trip and back brings READY back as soon as the monitor
       passes, and READY can rise with VREF absent
     - serious
     - GOOD clears a flop of the sequencer, which drops READY and restarts the settling count,
       and a second comparator holds GOOD low while VREF is below 0.18 VDD
     - ``brownout`` at tt and ss_cold: READY stays at 0 V with VREF at 0 V, and it returns
       0.006 mV from final at worst after a late VREF, a dip to 1.0 V and a dip to 0 V.
       READY falls with the output already 3.7 to 65.1 mV off, listed as open
       (``brownout_ready_fall``) after three attempts. The third, a supply-slope detector in
       ``cicro_uvlo`` with a PBIAS bypass, brought it to 0.59 to 1.42 mV but cleared GOOD on
       a slow 7.5 mV/us droop in one of 30 seeds at ss_cold, so it was not kept (design note
       on READY after a brown-out)
   * - R14
     - the sequencer's clock tree toggles at 20 MHz on the analog rails while the IP is on
     - moderate
     - the kit's clock gate cell stops the clock while READY is high, and negative-edge flops
       keep the gate's latch open in power-down. The sequencer has ten flip-flops, one more
       than the plan's nine, for the flop that GOOD clears
     - RTL bench: no gated edge in 10519 cycles with READY high. ``wake`` at the four
       corners: 44 gated clock edges before READY and none in the 2.81 us after it
   * - R15
     - ``wake``, ``supply`` and ``powerdown`` simulated the Yosys mapping, not the routed block
     - moderate
     - ``make seq`` runs the stock flow and turns its 6_final.v into SPICE, clock tree
       included
     - every transistor-level bench of the macro on the routed netlist (84 cells).
       ``powerdown_current`` at ff_hot: 0.234 uA, of which the sequencer draws 0.132 uA. The
       kit's Liberty at ff, 100 C, 1.95 V gives 0.487 uA for the same cells, which with the
       core's 0.102 uA still meets the row. The Liberty has no 125 C figure. The header
       question is closed under R18
   * - R16
     - the monitor's res_high_po are 1 um wide, not a kit width
     - minor
     - 1.41 um wide, units 51 um long
     - ``supply_monitor_trip``, mean and 3 sigma of 30 seeds: 1.401 to 1.485 V at tt, 1.417 to
       1.493 V at ss_cold
   * - R17
     - READY drives no load in any bench, the loop bench's comment named a script that does
       not exist, and ``startup`` does not show the macro's own start-up
     - minor
     - a sky130_fd_sc_hd__buf_1 input and 10 fF on READY in every bench that has it. The loop
       bench says where its injections are combined and saves only what it uses. The
       ``startup`` bench says that it ties EN high through an inverter and that the macro's
       own start-up, EN from the sequencer after the power-on reset, is shown by ``powerup``
       and ``powerup_slow``
     - ``powerup`` at the four corners: READY 0.0002 mV from final at the most
   * - R18
     - the sequencer has no supply header, so the rule that its reset and the output clamps
       hold until a switched supply is up is not exercised
     - minor
     - no header is fitted, because the sequencer's leakage on transistors leaves the
       power-down row a wide margin. A header, if one is ever fitted, must keep the reset of
       the flops and the output clamps driven from always-on logic until the switched supply
       is up, with EN, FAST and READY held low in ``cicro_pdsw`` meanwhile
     - ``signoff sim signoff/cicro.toml powerdown --corner ff_hot`` (build/sim_powerdown_ff_hot,
       routed sequencer on transistors, extracted OTA): 0.234 uA in all, of which the sequencer
       draws 0.132 uA and the core 0.102 uA, against the 1 uA limit. The CI run of ad22f3b,
       with the clock tree of clkbuf_2, gives 0.194 uA. The kit's Liberty gives
       0.487 uA for the same cells at ff, 100 C, 1.95 V. The kit ships no 125 C Liberty, so
       the two cannot be compared at the corner itself, but even the Liberty figure with the
       core's current stays under the limit
   * - R24
     - READY's driver was named from the RTL, and no sequencer cell was said to switch with
       READY high
     - minor
     - the routed output buffer is named, and the clock gate's input cells follow CLK
     - ``make seq``'s routed netlist, read

The plan's FAST phase doubled the tail and output currents. In this revision FAST ends the
output hold instead, and the FAST interval is the loop's settling time before the settling
count. The output stage is precharged to the M6 diode's level (0.67 to 0.76 V) by M7's own
current during the bias interval, so MD is the output's fast-charge device.

Noise margin. The output noise at 100 kHz was 42.1 of 45 nV/rtHz at ss_hot. The OTA's tail
was raised from 40 to 50 uA in the sizing case, and the OTA was sized and drawn again (design
note on the OTA input noise). ``output_noise`` on the extracted OTA is now 30.5 to 39.2
nV/rtHz, a margin of 13 % at ss_hot, and the supply current at tt is 419 uA.

The reference came back after every dip of the ``dip`` runs, but mostly from its own residual
current and not through the start-up pulse. Its weak-inversion loop has a gain of about 8 at
zero current, so the zero state is not stable. The ``brownout`` dip to 0 V (1 us fall, 0.5 us
at 0 V) did not fire the power-on reset, so the sequencer came back from whatever state its
flops held. READY still waited for GOOD and the settling count.

8 Review of the circuit with the OTA drawn
==========================================

The circuit of revision de48200, with every binding row met and the OTA extracted, was
reviewed against its runs once more. The table below gives each case, its fix and the run that
covers it. Figures come from ``signoff sim signoff/cicro.toml`` runs of revision b23a2b2 with the
OTA extracted from its layout, every other analog block on schematic transistors and the
routed sequencer, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R19
     - supply rejection fell to 7.1 to 8.1 dB between 6 and 8 MHz at every corner, where a buck
       converter on the same chip switches, and 100 ns supply steps within the range moved the
       output by up to 37.9 mV with READY high. The 100 kHz figure sat on a notch
     - serious
     - two paths were repaired at their cause (design note on supply rejection over the
       switching band). The gates of M5 and M7 moved to PGATE, filtered from PBIAS by 1 MOhm
       of res_high_po and MCB (250/10 um PMOS, about 17 pF) to VDD in ``cicro_pdsw``, with the
       filter bypassed and four units of the PBIAS branch added while HOLD is high or GOOD is
       low. The input pair's well moved to NW, fed from VDD by 15 kOhm of res_high_po and held
       to VSS by a 10.1 pF NMOS capacitor inside the OTA (design note on the OTA input pair on
       a filtered well). A first repair, MCB alone on PBIAS, met the new rows only through a
       balance with the well's path and lost it when the OTA was resized. A 38 kOhm well left
       READY 0.82 mV from final after a brown-out, so the well's resistor was cut to 15 kOhm.
       New project rows ``supply_rejection_band`` and ``supply_step_excursion``
     - ``supply_rejection_band``: 33.0 to 34.7 dB, least at 5.0 to 7.9 MHz, short of the
       40 dB aim, which stays listed. ``supply_step_excursion``: 2.27 to 2.54 mV.
       ``wake_time`` 0.81 to 1.12 us, ``wake_overshoot`` 0.027 mV at the most,
       ``brownout_ready`` 0.13 mV, ``powerup_ready`` 0.23 mV at the most (ff_hot),
       ``supply_current`` 418 uA. ``brownout_ready_fall``, the row that these paths held open,
       is met in its fourth attempt: 0.57 mV at tt and 0.53 mV at ss_cold. At ss_cold the output
       still left its band for 93 ns with READY high at the start of the 1.6 V/us fall to 0 V,
       which is listed
   * - R20
     - the ``noise`` bench printed the divider's share from two of its eight units (6.3 nV/rtHz
       at tt, where the divider's share is about 12.8)
     - minor
     - the body and head of all eight units are summed
     - ``noise``: ``divider_nv`` 11.9 to 16.2 nV/rtHz over the corners, 12.9 at tt
   * - R21
     - the model's output error took the OTA's offset from a block deck whose DC loop ran
       through the divider, so it equalled the buffer's figure to seven digits and predicted
       nothing
     - minor
     - the offset comes from the OTA alone with the buffer's load and a bounded servo of bench
       equipment that holds its output at 1.000 V, and the model's runner refuses a block run
       whose output is more than 0.1 mV from 1.000 V (design note on the OTA offset for the
       model's output error)
     - ``make model-sweeps`` on the branch that made the change (100 block samples a corner,
       30 seeds of ``error``): the model gives a mean and sigma of 0.11 and 2.13 mV at tt
       against 0.05 and 1.92 mV from the error bench, and its sigma is about 10 % above the
       bench's at every corner. ``model_noise`` and ``model_load``: 0.046 to 0.28 % and 0.0047 deg at the most
   * - R22
     - a VREF that ramps from 0 to 0.5 V in 5 us, starting 5 us after PD falls, lets READY rise
       before VREF is final
     - moderate
     - none in the macro. A slope, agreement or sampled test of VREF cannot tell an
       exponential tail from a final value within the comparators' mismatch, so the
       datasheet's rule stays, and PD must be held high until VREF is final (design note on
       READY on a late reference)
     - ``late_vref`` at tt and ss_cold (``signoff sim``, revision b23a2b2): READY rises 0.56
       and 0.81 us before VREF is final, with the output 126.8 and 182.4 mV from final.
       Listed as open
   * - R23
     - the integrated noise from 10 Hz to 100 kHz missed the 18 uVrms stretch row (16.1 to
       22.0 uVrms) and was put on the input pair. The NMOS mirror made 99 % of the output
       noise at 10 Hz (2.43 of 2.44 uV/rtHz at tt), because its flicker falls as 1/f^1.2 and
       the sizing held flicker at 100 kHz only
     - moderate
     - a bound on the mirror's input-referred flicker at 10 Hz in ``tools/size_ota.py`` (0.78
       uV/rtHz at tt) with the fitted exponent, so the mirror and M6 grew to L = 3.82 um and
       Cc to 12.96 pF, with the tail held at four units of the bias block's PBIAS diode. Two
       of the sizing case's own budget lines moved (slew rate 5 to 3.5 V/us, area 8000 to
       9500 um2), no row of the specification. The OTA was redrawn, and ``noise`` prints the
       mirror's and the pair's shares at 10 Hz (design note on the OTA mirror flicker)
     - ``integrated_noise``: 12.6 to 16.1 uVrms, met at every corner. The mirror makes 95 to
       97 % of the noise power at 10 Hz. ``output_noise`` 29.1 to 36.9 nV/rtHz,
       ``phase_margin`` 75.3 deg at the least (ff_hot, 10 pF), ``ota_input_noise`` 12.8 to
       16.0 nV/rtHz (``signoff run signoff/cicro_ota.toml``)

9 Review of the output trim
===========================

The plan of the output trim (an R-2R ladder from the output into the divider's tap, seven
code bits) was given with the requirements alone to a reviewer who had no part in it, who
worked its cases by hand and with ngspice runs of a netlist written from the plan. Cases T1 to
T4 are that review's. T5 to T8 were met while the trim was built. The figures come from
``signoff sim signoff/cicro.toml`` runs of revision 515c632 (schematic, extracted OTA) unless
the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T1
     - the step from code -1 to 0, where every leg switches, fell to 0.09 mV at ss_cold_rclow
       and was negative at the kit's sf corner at -40 C, 1.98 V and low resistors (-0.13 mV,
       every one of 30 seeds), because the leg PMOS, with only the output's 1 V of gate drive,
       had 5.7 kOhm against the NMOS's 1 kOhm
     - serious
     - the leg PMOS widened from 8 to 40 um (20 fingers). A width of 24 um was tried first
       and left the largest step at 0.43 mV at tt
     - ``trim`` over 30 seeds: steps 0.268 to 0.438 mV at the four corners, and 0.215 to
       0.444 mV at sf_cold_rclow, fs_cold_rclow, ss_cold_rclow and ff_hot_lowvdd (crossings
       configuration). Rows ``trim_step`` and ``trim_monotonic`` at tt
   * - T2
     - six code bits, as the architecture names them, cannot give steps of at most 0.5 mV over
       -20 to +20 mV, since 63 steps of 0.5 mV span 31.5 mV
     - moderate
     - the port has seven bits, TRIM6 to TRIM0, and the change from the architecture's
       TRIM[5:0] stays listed as open for its owners
     - ``trim_range``: 21.2 mV at the least, at ff_hot
   * - T3
     - a search at each corner hides the drift of a part that is trimmed once: trimmed at 27 C
       and 1.8 V on the fast process with low resistors, the error at 125 C and 1.98 V reached
       +1.07 mV at 3 sigma in the review's runs
     - moderate
     - none in the circuit. The drift is the untrimmed buffer's, since the trim's law is a
       ratio. The ``trim`` bench with ``drift=1`` trims at 27 C and 1.8 V and takes the part
       to the corners' temperatures and supplies, and the datasheet gives the result
     - ``trim --at drift=1`` at tt, ss_cold and ff_hot: within -0.98 to +0.90 mV on the
       typical and slow processes, and up to +1.14 mV at 3 sigma on the fast process at 125 C
       and 1.98 V
   * - T4
     - TRIM lines between the rails: all bits at 0.7 V moved the output by up to 20.5 mV with
       READY high, TRIM6 at 0.82 V drew 4.48 uA in power-down at ff_hot through the sign
       inverter, and a code change after READY moves the output by 0.34 mV a code with READY
       high
     - moderate
     - none in the circuit. Weak pull-downs would draw static current whenever a bit is high.
       The datasheet's port table and its trim section require rail levels from the fuse
       block, final before PD falls and held in power-down
     - the review's runs alone. No bench of the project drives TRIM between the rails
   * - T5
     - the first ladder (54 kOhm units and one more unit in series with the tap) gave steps of
       0.25 to 0.41 mV at tt, in a pattern that followed the number of legs switched, because
       each switched leg changed the ladder's current from the output by about 6 uA and the
       buffer's closed-loop output resistance is about 11 Ohm
     - minor
     - 108 kOhm units and no series unit, which keep the step and halve the current a leg
       switches (design note on the output trim)
     - ``trim`` at tt over 30 seeds on revision 04f5bd9: 0.225 to 0.385 mV
   * - T6
     - with TRIM6 high the sign inverter, at L = 0.15 um, leaked 0.21 uA in power-down at
       ff_hot, and the macro drew 0.41 uA
     - moderate
     - the inverter's length raised to 1 um
     - ``powerdown --at code=-64,0,63`` at ff_hot: 0.204 uA at every code
   * - T7
     - the trim's rows took samples at tt alone, since a row with samples and no corners is
       judged at the typical corner, so ``trimmed_error`` did not reach the other corners
     - minor
     - the row names all four corners
     - ``trimmed_error``: -0.36 to +0.33 mV over the four corners
   * - T8
     - with the ladder on the output and the tap, the output's excursion with READY high at the
       start of the 1.6 V/us supply fall of the ``brownout`` bench grew from 93 to 111 ns at
       ss_cold, by up to 1.23 mV, and appeared at tt for 12.5 ns, by 1.005 mV
     - minor
     - none. The row ``brownout_ready_fall``, which judges the output when READY falls, stays
       met, and the excursion stays listed
     - ``brownout`` in the signoff run of revision 024df21: ``brownout_ready_fall`` 0.72 mV at
       tt and 0.43 mV at ss_cold, ``ready_outside_ns`` 12.5 and 111 ns

10 Observations
===============

The ``noise`` bench prints the divider's share of the output noise from all eight of its units
(body and head of each). It is 11.9 to 16.2 nV/rtHz over the corners, so the poly resistors do
make noise in these runs.
