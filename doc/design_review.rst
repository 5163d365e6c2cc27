.. ------------------------------------------------------------------------------
.. design_review.rst   findings against the MASTIC plan
.. ------------------------------------------------------------------------------

=============================
MASTIC design review findings
=============================

1. Findings
===========

The plan was reviewed by reading and hand calculation before any circuit was
drawn, and a second reading later added case S1. Cases S2 and S3 came from
the first circuits, which changed the architecture, and were reviewed in the
same way. Cases C1 to C4 and D1 to D5 came from reading the first circuit
and the changed plan, and cases E1 to E5 from reading the built channel
netlist by netlist with further cases simulated on the extracted core. Cases
F1 to F7 came from the drawn channel, with cases that the testbenches do not
run simulated on the four extracted blocks at every corner, and cases G1 to
G5 and H1 to H5 from reading the plan for flight use (MASTIC architecture,
section 7) and the work drawn from it. The table below holds each finding
with its failing case, its severity, the fix taken into the architecture
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A run that ramps vdd from zero starts with the 10 nF coupling capacitor
       empty. The input then recovers through 100 ohm with a 1 us time
       constant and sits 34 to 88 mV low at the line during the search, so
       every trial reads high and the code saturates at 127.
     - serious
     - rst_n is held low for at least 9 time constants after vdd is up. The
       calibrating benches start from the operating point at full vdd, and a
       separate power-up run ramps vdd and holds reset for 10 us.
     - function bench at every corner, and the power-up run (make target)
       with its result in the design notes
   * - R2
     - With a conventional gain stage a negative anode pulse drives gp - gn
       negative, so out never rises. The DC search cannot see the sign.
     - serious
     - The gain stage inverts, so gp - gn = -5 x v(in). Every block bench
       prints its gain with its sign.
     - function bench (40 and 200 mV must fire), block benches of the input
       and gain stages
   * - R3
     - With every current mirrored from iref the path gain goes as R^2 gm^2,
       so word 10 lands between 5 and 19 mV at the line over the corners and
       the 40 mV pulse loses its overdrive.
     - serious
     - The gain stage is degenerated in the same poly as its loads. The walk
       bench measures the line threshold and uses the word nearest 10 mV.
     - walk bench figures threshold_mv and word at every corner
   * - R4
     - A threshold word set after done is either never added or, if added
       live, sweeps the code through low values and sends a false START.
     - serious
     - The word is registered at reset release and held. The code is loaded
       once and done rises a cycle later.
     - function bench, and the logic testbench's cases that change the word
       after clock edges 1 to 4
   * - R5
     - With the zero at code 32 the capture window was written with the wrong
       sign, and an offset of +42 mV gave c0 = 0 and a residual near 8 mV.
     - serious
     - Zero at code 34, capture window -33 s < V <= 34 s, offset budget
       +-30 mV, offset before trim printed as -(c0 - 34) x s.
     - calibration bench with mismatch at every corner
   * - R6
     - Quantization at the largest step, a 0.5 mV staircase and the dynamic
       overdrive of a 1 ns pulse add up to 4.8 mV, above the 4 mV limit.
     - serious
     - Budget of 1.5 mV quantization, 0.1 mV measurement (staircase steps of
       at most 0.2 mV at the comparator, midpoint taken) and 2.2 mV dynamic
       overdrive.
     - calibration bench, comparator block bench
   * - R7
     - 127 DAC unit instances bring the path to about 570 MOSFETs and one
       calibration run to 8 minutes.
     - serious
     - Each DAC bit is netlisted as single devices 2^k units wide.
     - CI wall time, printed by the CI script
   * - R8
     - A DAC close to the pair's tail current unbalances the pair at high
       codes and the step grows by a third or more.
     - moderate
     - Tail of at least 0.4 mA with 0.15 V overdrive, DAC differential full
       scale at most 0.45 of the tail.
     - core_step bench (segment steps across the codes)
   * - R9
     - The cold slow corner has more gm than typical. The gain and walk
       extremes are at ss 70 C and ff -30 C, which no corner covered.
     - serious
     - A fourth corner, slow_hot, and the crossing runs outside CI.
     - every row at slow_hot, and the crossing runs of ``make crossings``
       recorded in the design notes
   * - R10
     - Comparing model and transistor delays passes a walk that is off by
       0.4 ns and fails a correct one with a constant offset.
     - serious
     - walk_error_ns compares walk referred to 100 mV, with a transistor run
       in the model bench.
     - model testbench at every corner
   * - R11
     - A drawn core judged only in the models configuration would never see
       DRC or LVS.
     - serious
     - A configuration of kind analog for the drawn core with its own locked
       row (trim step).
     - core configuration (DRC, LVS, extraction and the trim step row)
   * - S1
     - A mismatch sample with V = -60 mV and a 1.25 mV step calibrates to
       c0 = 83 and passes at word 0, but word 15 then saturates at code 127
       and the line threshold stops near 11 mV. An offset twice the budget
       would pass every row while some chips cannot reach the thresholds.
     - serious
     - Every calibration sample must land c0 within 1 to 67, as a row of the
       project's own configuration (capture_window).
     - calibration bench with mismatch at every corner, row capture_window
   * - S2
     - With bits drawn exactly 2^k units wide, the kit's corner model shifts
       every device by about the same current whatever its width, so the
       carry steps 31 to 32 and 63 to 64 moved by 20 % at ss and ff.
     - moderate
     - Each bit carries 2^k + 1 units and a one-unit twin steered to the
       other side. The DAC holds 2^k + 2 unit cells a bit when drawn, and
       14 uA more current.
     - core_step bench (carry steps) at every corner
   * - S3
     - The bias block's pfet mirror was loaded by a unit cascoded by vbnc,
       which that mirror feeds. After a supply ramp every current stayed at
       zero, so the "no self-biased loop" claim was false.
     - serious
     - The loading unit has no cascode, so iref starts every branch.
     - power-up run (make target), recorded in the design notes

2. Findings on the first circuit
================================

The first circuit was read netlist by netlist, its waveforms were examined at
the slow corner and its calibration was run with 40 fixed-seed samples at slow
and tt. Every built row was met on the schematic, and the findings below were
raised against the drawn core and the datasheet. A second reading of the
changed plan added findings D1 to D5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The comparator needed 3.3 mV of pulse overdrive above its DC
       switching point at code 34 at slow and 24 to 30 mV at code 100,
       because trimp and drive saturated far from the trip. The residual
       offset was 3.79 mV at slow, and the line threshold per count was
       1.375 mV at tt and 1.94 mV at slow_hot.
     - serious
     - A 13 kohm bridge between the trim nodes bounds the first stage's gain
       near 5, the first inverter is lvt with an 80 kohm feedback resistor
       and a clamp diode that hold drive near its threshold, and the pair is
       shortened to 0.25 um. The bridge is 6.9 kohm since the standby
       switches were drawn (design notes, section 1.14).
     - rows comparator_overdrive (codes 1, 34 and 67) and
       threshold_per_count at every corner, on the extracted core; row
       residual_offset
   * - C2
     - Wire-load capacitors inside the cells to be drawn are ideal elements,
       which LVS refuses, and would count the wiring twice beside the
       extraction.
     - serious
     - The comparator, DAC and core schematics lost their estimates in the
       change that landed the layout.
     - lvs of mastic_core in its own configuration
   * - C3
     - The crossings were not run, so the corners did not count as closed.
     - moderate
     - ``make crossings`` runs each block's shortest testbench at the five
       crossings. The results are in the design notes, section 3.
     - the crossing runs, recorded outside CI
   * - C4
     - The noise row reads v(gp, gn) and leaves out the comparator's own
       input-referred noise.
     - minor
     - The datasheet gives the comparator's noise beside the path's.
     - the datasheet's noise table
   * - D1
     - No comparator can meet a 2.2 mV bound at code 100, where the switching
       point lies at 97 % of the bench pulse's rounded peak.
     - serious
     - The bound holds at codes 1, 34 and 67 with the baseline one step
       below, and high words are judged by the line threshold per count.
       Code 100 was printed only, and left the CI testbench with E2.
     - rows comparator_overdrive and threshold_per_count
   * - D2
     - The DAC-order fault edits the core's schematic, which no channel
       testbench simulates once the core is drawn.
     - serious
     - The channel's circuit fault is now an exchange of the gain stage's
       pair drains, caught by the function row. The DAC-order fault stays as
       a fault of the core's configuration, caught by LVS, beside a planted
       layout fault (pair drains strapped to the wrong line).
     - faults check of both sign-off configurations
   * - D3
     - Removing the wire loads before the margin is judged removes the
       capacitance that the margin must absorb, and a comparator testbench
       around the old cells would judge a schematic that the channel no
       longer uses.
     - serious
     - The margin was judged with the estimates in place, and the estimates
       were removed with the layout. The comparator testbench instantiates
       mastic_core, so it simulates the extracted core.
     - row comparator_overdrive on the extracted core
   * - D4
     - The locked model agreement limit cannot fail on a design whose whole
       walk is 0.25 ns.
     - serious
     - The model's comparator is a finite gain with poles, and the project
       adds a 0.05 ns walk error row.
     - model testbench, the row walk_error at every corner, and the planted
       circuit fault that moves the model's path gain
   * - D5
     - The testbenches released rst_n on the clock's rising edge at 100 ns,
       a recovery race, and the word's capture edge was not stated.
     - moderate
     - rst_n is released at 110 ns, halfway between clock edges, and word is
       registered at the third rising edge after the release.
     - every channel testbench, and the word-change cases of the logic
       testbench
   * - E1
     - The first inverter of the comparator's buffer carries an 80 kohm
       feedback resistor and a clamp, a feedback amplifier whose stability
       rested only on the function testbench's idle checks.
     - serious
     - A loop-gain testbench breaks the loop at drive by double injection on
       the comparator's schematic, with the extracted core's wiring on drive
       and sharp, at the trip and at the clamped idle point 40 steps below.
     - row comparator_stability at every corner
   * - E2
     - A fresh-clone CI run took 3072 s against the 30-minute aim, before
       three more blocks were drawn.
     - serious
     - The comparator testbench no longer runs code 100, which no row reads,
       the two gain-stage faults are aimed at the stage gain (a testbench of
       seconds) in place of the function and walk testbenches, and each
       configuration prints its own wall time. The calibration and walk
       staircases end where their figures need them. Fresh-clone runs of the
       same figures took 1475 and 1835 s with four blocks extracted, before
       the staircases were shortened.
     - the wall time printed by the CI run
   * - E3
     - ``make signoff`` returned its status before printing the pending list,
       so a failing run never showed it.
     - minor
     - The list is printed whatever the verdicts.
     - the CI log
   * - E4
     - The input stage, gain stage and bias block were schematics with
       estimated wire loads, so return loss, noise and the path gain rested
       on estimates and the channel could not be placed.
     - serious
     - Each block is drawn by its own script on shared primitives, signed
       off in its own configuration with one locked row, and extracted in
       every channel testbench.
     - the three block configurations, and the channel rows on four
       extracted blocks
   * - E5
     - A 1 V pulse drives in to about -0.7 V and forward-biases the input
       cells' sources, and nothing states what the pin tolerates.
     - minor
     - The datasheet states the largest pulse simulated, the swing of in
       below vss and the recovery as an absolute rating (F4).
     - row overload_shift at every corner, and the datasheet's absolute
       ratings
   * - F1
     - The search sampled the comparator once a trial. One 40 mV pulse over
       a sampling edge moved the code at tt from 65 to 80, and trains of
       200 mV pulses moved it by 25 to 35 steps at every corner, with done
       high and sat low.
     - serious
     - Every trial takes three samples, 40 ns apart, and decides by majority,
       so one pulse decides no trial. A quiet calibration ends at cycle 51.8
       against 64.
     - row calibration_pulsed at every corner, and the pulsed cases of the
       logic testbench
   * - F2
     - After done the code, done and sat sit in single flops, and one upset
       moves the threshold by up to 64 steps until the next reset, with no
       flag.
     - serious
     - Every flop whose upset could change code, done or sat is held three
       times with a vote that rewrites all three every clock. The copies are
       kept through synthesis.
     - the upset test of the logic testbench, and the flop-count row of the
       flow testbench
   * - F3
     - After a 1 us burst of 200 mV pulses at 20 MHz a 40 mV pulse fired 56
       to 74 ps late, because the coupling capacitor moves the baseline by
       the pulses' mean incident voltage. Nothing stated it.
     - minor
     - The datasheet gives the delay shift against rate and its cause.
     - ``make rate`` and the datasheet
   * - F4
     - A 1 V pulse drives in to -0.70 V and a 40 mV pulse 40 ns later moves
       by 23 to 27 ps, with no row and no rating.
     - minor
     - The double-pulse testbench adds the overload pair, and the datasheet
       gives the absolute rating.
     - row overload_shift at every corner
   * - F5
     - The analog top joins the four drawn blocks with estimated wire
       capacitors, and the channel has no outline, pins or LEF.
     - moderate
     - The channel is drawn as one macro by a short script, in its own
       configuration, with its LEF.
     - later work on the drawn channel (MASTIC architecture, section 7.7)
   * - F6
     - The core's layout script holds about 800 lines against about 310 for
       each other block, because part of its drawing helpers stayed in it.
     - minor
     - What the macro's script needs from it moves into the shared
       primitives when the macro is drawn.
     - later work on the drawn channel (MASTIC architecture, section 7.7)
   * - F7
     - ``make sim`` on a fresh clone stopped for want of the drawn blocks,
       because only ``make check`` drew them.
     - serious
     - ``make sim`` depends on everything that its testbench reads, and CI
       runs it in its own fresh clone beside ``make check``.
     - the CI step that runs ``make sim`` in a fresh clone
   * - G1
     - In standby with the tail off, the comparator's feedback inverter
       settles at its own threshold and conducts about 0.2 mA, and a free
       clock keeps 36 flops toggling.
     - serious
     - Switches open the feedback resistor and clamp and pull drive to a
       rail, and the clock is gated by the kit's clock-gate cell.
     - rows standby_current and standby_quiet of the standby testbench,
       logic_standby of the flow, and comparator_overdrive and
       phase_margin rerun with the switches in place
   * - G2
     - A 100 mV test pulse needs 4 pC at in, twelve times the capacitance
       budget behind a supply step, and a 4 mA sink on vbn leaves saturation
       and slows every tail.
     - serious
     - Test amplitudes of 10 and 50 mV from a sink mirrored from its own unit
       of iref, switched onto in by a series nfet.
     - the locked row test_pulse_low of the drawn injector, and rows
       test_low and test_high of the function testbench at every corner
   * - G3
     - A ToT correction fitted and judged on one noiseless pulse shape at one
       corner is interpolation and cannot fail, while a 40 mV pulse 10 %
       wider is misread by about 0.15 ns.
     - serious
     - ToT is characterised and not judged: one table fitted at tt, applied
       at every corner, to pulses 10 % wider and narrower and to an
       MCP-shaped pulse.
     - stretch rows tot_walk, tot_wide, tot_narrow and tot_mcp of the walk
       testbench, and the datasheet
   * - G4
     - A wake-up wait inside reset either makes every calibration 286 cycles
       long or, cleared by reset, lets a reset soon after wake-up search on
       an input still 44 mV off.
     - serious
     - The fall of sleep loads a counter outside reset's domain, and the
       search starts when reset is released and the counter is at zero.
     - rows wake_time and wake_code of the wake testbench, the logic
       testbench's cases of a reset during the wait, and the Icarus reset
       test with sleep
   * - G5
     - A drawn top listed alone in the channel configuration hides the drawn
       blocks from the block testbenches, which would then simulate
       schematics.
     - serious
     - The drawn top gets its own configuration, and the channel
       configuration keeps its four blocks.
     - later work on the drawn channel (MASTIC architecture, section 7.7)
   * - H1
     - A longer search breaks every calibrating testbench, each timed to done
       at 1.54 us.
     - serious
     - The done deadline (52 cycles) is defined once in the channel harness,
       and every calibrating testbench and deck places its pulses after it.
     - rows function, walk, residual_offset and double_pulse on the new
       timing
   * - H2
     - The 30-minute CI aim cannot hold the added testbenches, which add
       2,500 to 4,500 CPU-seconds.
     - serious
     - Each piece of work counts its CPU time, ``make sim`` runs in its own
       clone beside ``make check``, and the aim is 40 minutes.
     - the wall times printed by the CI run
   * - H3
     - Each 200 mV pulse moves in by about 0.2 mV for a microsecond through
       the coupling capacitor, so a one-step bound on the channel would also
       measure that true shift.
     - serious
     - The channel testbench compares pulses on the sampling edges with the
       same pulses moved half a clock period off them, and the logic
       testbench, with no coupling capacitor, holds the rule exactly.
     - row calibration_pulsed, and the logic testbench's pulsed cases
   * - H4
     - A wake counter on the free clock draws about 6 uA against the logic's
       2 uA standby budget.
     - serious
     - Only the two synchroniser flops stay on the free clock.
     - row logic_standby from the flow's power report
   * - H5
     - A sink mirrored from a unit of iref needs a standing reference of 5 to
       25 uA, 5 to 25 times the pulser's idle budget, and the bias block has
       no spare port.
     - serious
     - The reference is a unit of the bias block on a new port, off in
       standby and counted in the channel's power.
     - rows pulser_idle_current and the injector's printed reference current
       in its own configuration, and the power row of the channel
