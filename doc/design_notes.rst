.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ------------------------------------------------------------------------------

===================
MASTIC design notes
===================

1. Failures and fixes
=====================

Each failure met while the channel was designed is kept below with its cause
and its fix. The runs named are schematic simulations at the corner given.

1.1 Channel and benches
-----------------------

The table below lists the failures met while the channel and its benches were
put together.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After a supply ramp the channel drew only iref and never calibrated
       (power-up run, tt).
     - The unit that loads the bias block's pfet diode was cascoded by vbnc,
       and vbnc is fed by that same pfet mirror. With vbnc at zero no current
       could start, so the block had a second, dead operating point.
     - The unit has no cascode now, so iref alone starts every branch. It
       runs about 4 % high because of its larger drain voltage. No start-up
       circuit is needed.
   * - The power-up run stalled during the ramp with "timestep too small" in
       the bias block.
     - The bench's iref source forced 50 uA into the bias block while vdd was
       still near zero.
     - iref ramps with the supplies in the channel testbench.
   * - Transients stopped with "timestep too small" during the search, at a
       dac_bridge or supply branch.
     - The lossless line sets a breakpoint one delay after every small change
       at either end. The chip's kickback during the search made chains of
       breakpoints 1 ns apart.
     - The line carries rel=10 abs=10, so small changes set no breakpoint.
       Pulse edges still do.
   * - The walk bench found no firing pulse at slow_hot.
     - The path gain is lowest there and the line threshold at word 10 lay
       above the 18 mV top of the staircase.
     - The staircase at word 10 reaches 34 mV, and the word is chosen from
       thresholds measured at words 2 and 10.
   * - The calibration staircase missed its 0.2 mV resolution at the fast
       corner.
     - A 1 ns pulse peaks higher at the comparator than the 1 MHz gain
       predicts there.
     - The line step is set from 0.8 times the target at the comparator, and
       the run fails if the measured gap is larger.
   * - One slow_hot sample fired on every pulse of the calibration staircase.
     - Its switching point lay below the first step.
     - The quiet baseline counts as the zero step of the staircase.
   * - Lint failed on the d_cosim wrapper.
     - Verilator reads a comment that starts with its own name as a pragma.
     - The comment was reworded.
   * - A planted slip that drew every signal shunt at twice (or half) its
       length was not caught by the return-loss row.
     - The replica bias moves the cell current with the shunt, so the match
       stays between 13 and 15 dB at every corner.
     - The planted circuit fault is a reversed DAC code order at the core,
       which the function bench catches. The match is robust against shunt
       errors, which is noted here as a result.

1.2 Input stage and bias
------------------------

The input stage and bias block met these failures on the way to their first
cut.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The input matched to 51.6 ohm with a gain of 1.87.
     - Cells of w=12 gave too little gm.
     - w=14 gives 48.6 ohm and a gain of 2.04.
   * - The cascode drop fell below saturation plus 50 mV at slow_hot.
     - vbnc was set by a fixed poly drop that does not follow the overdrive.
     - A narrow diode (w=1, l=1.2) sets vbnc, and a long diode (l=20) sets
       vbdc.
   * - vg settled to only 1.05 % of a pulse kick after 30 ns at slow.
     - The replica recovered through its 2.5 kohm shunt.
     - The replica shunt is bypassed with 15 pF, so vg recovers through 1/gm.
   * - The bias mirror's noise made 170 of the 206 uV at cg_sig - cg_ref.
     - The replica multiplies the mirror's noise by six onto vg.
     - The replica pfet's gate is filtered by 100 kohm and a capacitor.
   * - The supply reached the baseline difference with a gain of 0.42 near
       1 MHz.
     - The nfet filter capacitor coupled vdd through its channel to the
       substrate.
     - A pfet capacitor in its own well takes its place.
   * - The vg capacitor was below 20 times the cells' gate capacitance at the
       low MIM corner.
     - 4.94 pF left too little margin.
     - 6.45 pF.

1.3 Gain stage
--------------

The gain stage met these failures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain of -2.31 at tt, spreading from 2.07 to 2.50 over the corners.
     - With a 48/0.5 pair, 1/gm was as large as the degeneration.
     - A 96/0.5 pair brings 1/gm near 200 ohm.
   * - Output offset of 3.2 mV sigma.
     - A single short degeneration resistor was dominated by its head
       mismatch.
     - Four longer resistors in parallel give about 2.1 mV.
   * - The bench's vbnc left the tail too little headroom at slow_hot and
       fast.
     - A cascode-unit diode gave a fixed voltage.
     - A narrow diode tracks the corners (the bias block took the same fix).
   * - Tail 6.5 % low with a plain bench diode.
     - The diode sat at 0.8 V while the tail device sits near 0.28 V.
     - The bench diode is cascoded.
   * - .noise aborted in the bench.
     - A save list placed before .noise stopped the analysis.
     - The save list comes after the noise run.
   * - Common-mode drop of 0.590 V at ss, 70 C, high resistors.
     - The loads were 2 % long.
     - Loads of l=23.7 and matching degeneration give 0.579 V.

1.4 Comparator and trim DAC
---------------------------

The comparator and DAC met these failures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DAC bits of 8 units or more carried 21 % more than the unit in plain
       ngspice.
     - Without HSPICE compatibility ngspice bins the model by total width.
     - The kit's HSPICE mode bins by finger width, as the sign-off runs do.
   * - The carry steps 31 to 32 and 63 to 64 moved by 20 % at ss and ff.
     - The kit's corner threshold shift scales with the device size, so each
       device is off by about the same current whatever its width.
     - Each bit carries one unit more than its weight and a one-unit twin
       steered the other way, which cancels the offset per bit.
   * - A regular pfet load needed 1.63 V of source-gate voltage.
     - pfet_01v8 has a threshold near 1 V.
     - lvt pfets for the load and the second stage.
   * - The tail fell under 0.1 V at the slow common mode.
     - The trim step fixes gm/Id near 7.7, so a regular pair needs a
       gate-source voltage near 1 V.
     - An lvt pair with about 200 ohm of degeneration per side, which also
       holds the step within 10 % over the corners.
   * - out rose in 345 ps.
     - The rising edge was the 0.1 mA pull-down of the second stage.
     - The load diode moved to trimn, so the firing edge is the second-stage
       pfet pulling up, and a second inverter was added.
   * - Fall time read 1.9 ns in the block bench.
     - The bench pulse returned to only 1.5 mV under the trip.
     - Edges are measured on a pulse from 20 mV under the trip.
   * - Firing stopped at slow_hot.
     - The first inverter was skewed high.
     - It is skewed low.
   * - core_step took over two minutes at one corner.
     - In HSPICE mode about a quarter of the DC points went to gmin stepping.
     - Fewer sweep points, 45 s.
   * - out rose in 169 ps at slow into the TDC load.
     - The output inverter was too weak for the clkbuf_4 input and 50 fF of
       wire.
     - Larger inverters bring the edges to about 110 ps at the slow corners
       (block_comparator bench).
   * - The comparator needed 24 to 30 mV of overdrive to fire on a 1 ns pulse
       at code 100, and 3.3 mV at code 34 at slow.
     - Far below its trip, trimp was pinned about 0.53 V above its balance
       point with the mirror load in triode, and drive sat at 0 V. Only gm
       times the instantaneous overdrive pulled them back.
     - Fixed in three recorded attempts, listed in section 1.5.

1.5 Comparator overdrive attempts
---------------------------------

The comparator's overdrive was repaired in the attempts below. Each figure is
the pulse overdrive that fires the comparator at code 34 at the slow corner,
from the block_comparator testbench rebuilt around mastic_core, on the
schematic with its wire-load estimates. The first circuit needed 3.22 mV on
this testbench (3.38 and 3.06 mV at codes 1 and 67).

.. list-table::
   :header-rows: 1
   :widths: 8 42 20 30

   * - Attempt
     - Change
     - Result
     - Cause and next step
   * - 1
     - A 5 or 10 kohm resistor between the trim nodes, or 10 kohm to vdd
       from each; a wider second stage or first inverter.
     - 3.0 to 5.2 mV
     - At 1.62 V and -30 C the regular first inverter trips with both
       devices below threshold, so sharp lagged drive by 0.7 ns. An lvt first
       inverter alone gave 1.97 mV.
   * - 2
     - lvt first inverter with an 80 kohm feedback resistor from drive to
       sharp, a 40 kohm bridge between the trim nodes and a chain of four
       inverters.
     - 0.97 mV
     - Met at code 34, but the line threshold per count was 1.25 mV at tt
       and 1.75 mV at slow_hot, because the overdrive far from the trip grew
       to about 17 mV at 40 codes.
   * - 3
     - A clamp diode from sharp to drive, a 13 kohm bridge, the pair
       shortened to 0.25 um and the degeneration lengthened to 2.8 um to hold
       the trim step.
     - 0.84 mV (0.88 mV worst of codes 1, 34 and 67, every corner)
     - Kept. The line threshold per count is 1.06 mV at tt and 1.50 mV at
       slow_hot on the schematic. The costs are about 0.16 mA more core
       current at tt and a systematic offset of up to 6 mV.

Rejected on the way: a second-stage pfet of 0.5 um length (2.5 mV more far
overdrive at tt), pfet diodes beside the loads (offset of 17 to 27 mV) and a
larger bridge (more lag far from the trip).

1.6 Drawn core
--------------

The drawn core met the failures below on its way to a clean DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS kept the DAC's dummy units as devices on vbd and vbdc.
     - The row poly was continuous, so the dummies' gates sat on the bias
       nets.
     - The poly is broken at the dummy columns and the dummies' gates are
       tied to vss.
   * - LVS kept the pair's dummy fingers.
     - Netgen drops a dummy only when its gate, source and drain share one
       net.
     - Each dummy finger is tied to its island's source.
   * - The switch gate heads ended 0.055 um short of their gates.
     - The heads were moved off the diffusion for li spacing.
     - The gate contact draws a neck as wide as the gate.
   * - npc.1 and implant spacing errors between neighbouring devices.
     - Shapes of adjacent devices left gaps narrower than the rules.
     - The script merges nsdm, psdm, lvtn, npc and rpm across such gaps.
   * - rpm width and poly.9 errors at the narrow resistors.
     - rpm must be at least 1.27 um wide, and resistor poly must keep
       0.48 um from any tap in Magic's rules.
     - The resistor function widens rpm for narrow bodies, and taps keep
       their distance.
   * - trimp and trimn shorted after the pair was shortened to 0.25 um.
     - The trimn drop from the pair landed on a load strap rising to trimp.
     - The drop jogs onto a load column of its own net, and the block
       positions are computed from the device sizes.
   * - The core's trim step testbench took 14 minutes a corner on the
       extracted core.
     - Most DC points near the trip fell back to gmin stepping.
     - The coarse sweep spans 60 mV and the fine sweep uses 20 uV steps,
       which brought it to about 9 minutes a corner in the CI run. The core
       holds 657 devices once extracted, against about 120 in its schematic,
       because the DAC's unit cells are not merged. The sweeps of core_step
       and block_comparator were later replaced by slow input ramps, a coarse
       one at 0.05 mV/ns and a fine one at 0.002 mV/ns (0.001 mV/ns in
       block_comparator), which read the switching point at most 15 uV high.
       A ramp of 0.2 mV/ns had read it 0.26 mV high at tt. The testbenches
       then took 1.5 to 2 and 4.5 to 5.3 minutes a corner, and their figures
       moved by under 20 uV, apart from two overdrive values at slow that
       moved by one bisection step (31 uV). With the two sign-off
       configurations run at once and the walk's two threshold runs side by
       side, the fresh-clone CI run of commit 2f1a9c2 took 1377 s.

1.7 Drawn input stage, gain stage and bias block
------------------------------------------------

The three blocks around the core are drawn by their own scripts on the
primitives of layout/devices.py, with every resistor built from identical
units in series and every MIM capacitor from units of at most 25 um a side.
A unit's length is chosen for resistance, not drawn length, because each unit
adds the kit model's head resistance (about 59 ohm at 5.73 um). The input
stage's shunt is three units of 8.13 um and its load two, within 0.4 % of
the single resistors at -30, 27 and 70 C. The gain stage's degeneration is
five units of 2.905 um and its load six, within 0.7 %. Units of the old
length divided by the count would have come out 25 to 60 % high. The blocks
met the failures below on their way to a clean DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - capm.2b_a (KLayout) and capm.11 (Magic) at the input stage's filter.
     - The met3 pad of cg_ref's via to met4 lay 1.1 um from the MIM bottom
       plate, against 1.2 and 1.34 um from unrelated met3.
     - The via was moved 1 um further out.
   * - The input stage's bandwidth fell from 4.0 to 2.98 GHz at tt once
       extracted, with the row still met.
     - The loads sat above the shunts, so every cell carried a 55 um drain
       line and cg_sig about 108 fF.
     - The loads sit next to the drain and the shunt's long line runs on in,
       beside the cell. cg_sig fell to about 20 fF and the bandwidth rose to
       3.71 GHz, for 0.6 dB less return loss (23.6 dB at tt).
   * - capm.6 in the kit's KLayout deck on the bias block's 50 um plates.
     - The deck refuses a MIM wider than 40 um in both directions.
     - The bypass became twelve 25 x 25 um units and the vg capacitor eight
       25 x 16 um units, and the schematic holds the same units.
   * - Odd finger counts in the bias block's pfet mirror.
     - A dummy must have every terminal on one net, which a continuous strip
       with odd devices cannot give.
     - The odd single fingers meet in the middle of the strip across two
       diffusion breaks.
   * - LVS reported the gain stage's vss as unconnected.
     - Its label sat on a tap corner with no met1 under it.
     - The label moved onto the tap column's met1.
   * - LU.2 in the gain stage's upper pair row, and broken contacts where tap
       columns crossed the strips' corners.
     - The row lay more than 15 um from a tap, and the columns overlapped the
       strips.
     - Tap columns stand on both sides of the pair and stop at the strips,
       joined to them on met1.
   * - The gain stage's bandwidth fell from 1.62 GHz on the schematic to
       1.18 GHz extracted at tt, with the row met and no row on bandwidth.
     - The source buses span the 344 um resistor row and carry about 80 fF,
       and outp and outn about 27 fF, most of it coupling inside the pair.
     - None yet. The architecture's 900 MHz budget still holds, and the
       channel rows are judged on the extracted stage.
   * - The bias block's mirror currents differ from the schematic's at slow
       and fast (dac_unit_ua 1.021 against 0.975 uA at slow).
     - The schematic gives multi-finger devices as a total w with nf, which
       the kit bins differently at ss and ff from the single fingers that
       extraction gives.
     - None needed for the block's row, which is judged extracted. Every
       channel testbench now simulates the extracted bias block.

1.8 Comparator loop stability
-----------------------------

The first inverter of the comparator's buffer (sharp from drive) carries the
80 kohm feedback resistor and the clamp from sharp back to drive, a shunt
feedback loop around an inverter. The stability testbench (mastic/stability.py)
breaks it at drive by Middlebrook's double injection. The comparator's
schematic is copied with the inverter's two gates moved to a node of their
own, a 0 V source joins drive (the return side) to the gates (the forward
side), and a current source injects into drive. One AC run drives the
voltage source and one the current source, and the loop gain is

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}, \qquad
   T_v = -\frac{v_{drive}}{v_{gate}}, \qquad
   T_i = \frac{1 - i_{gate}}{i_{gate}}.

The formula gives the transconductor's return ratio exactly on a model loop
in tests/test_loop_gain.py, at either of two break points. The loop cannot
be broken inside the extracted core, so the testbench adds the extracted
core's wiring on drive (5.4 fF), on sharp (3.9 fF) and between them
(0.4 fF), read from the sign-off netlist, and runs with the extracted bias
block, the DAC's schematic and the TDC load. Two operating points are
judged. At the trip, the input sits at the DC switching point at code 34
(out at vdd/2). At the idle point, the code is raised by 40 steps with the
input unchanged, so the baseline lies 40 steps below the switching point and
the clamp carries 42 to 70 uA of the stage's sink.

The table below gives the loop at each corner, from the CI run of commit
db2aee1 with all four blocks extracted. A loop gain
that stays under unity cannot reach -1, and its margin is given as 180
degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip loop gain
     - Trip crossover (MHz)
     - Trip margin (deg)
     - Idle clamp current (uA)
     - Idle loop gain
     - Idle margin (deg)
   * - tt
     - 2.26
     - 434
     - 105.8
     - 60.6
     - 1.29
     - 135.5
   * - slow
     - 2.46
     - 390
     - 103.0
     - 69.8
     - 0.39
     - 180 (under unity)
   * - slow_hot
     - 2.99
     - 457
     - 93.1
     - 50.7
     - 0.33
     - 180 (under unity)
   * - fast
     - 1.90
     - 407
     - 117.2
     - 41.7
     - 2.32
     - 103.0

The loop gain is only 0.3 to 3.0 and the margin stays above 90 degrees at
both points. The worst margin, 93.1 degrees at slow_hot, is judged by the row
comparator_stability against 45 degrees.

1.9 CI time
-----------

A fresh-clone CI run of commit 65cf55a with an empty HOME had taken 3072 s
against the 30-minute aim, and drawing three more blocks made the channel
testbenches 1.7 to 2.1 times slower. The core and the new blocks hold 1053
devices and 1183 wiring capacitors once extracted, because unit cells and
dummies are not merged. The channel's spec check alone took 1159 s on 8 cores
with all four blocks extracted (commit 943c687, run alone). The run time of
each testbench, one run on one thread, summed over its runs, is given in the
table below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Run time, all runs (s)
     - Longest run (s)
   * - calibration (40 runs)
     - 4139
     - 141
   * - model
     - 1658
     - 430
   * - walk
     - 1332
     - 357
   * - block_comparator
     - 848
     - 215
   * - function and double_pulse
     - 651
     - 90
   * - stability
     - 217
     - 69
   * - all others
     - 225
     -

The run was cut in three ways. The comparator testbench no longer searches
code 100, which no row reads (a quarter of its time). The two gain-stage
faults, once aimed at the function row and at the threshold per count (a
walk testbench of 6 minutes a corner), are aimed at the stage gain, a
testbench of seconds, and the fault check of the channel fell from 306 s to
22 s. Each configuration prints its own wall time. A fourth cut, halving the
staircase spacing of the calibration and walk testbenches to 20 ns, was
tried and taken back. It moved line thresholds by one 0.5 mV step, so the
threshold per count at slow_hot read 1.75 mV against the row's 1.7 mV, and
one calibration sample's staircase resolved its switching point to 0.204 mV
against the 0.2 mV that the residual needs, which points to each pulse of a
20 ns staircase still disturbing the next. The fresh-clone CI run of commit
db2aee1, with the 40 ns spacing, took 1475 s, the channel's configuration
1459 s of it. A second run of the same figures (commit 3ce2813) took 1835 s
on the same machine, over the aim, with every run a third slower.

The channel's spec check keeps its 8 workers busy to the end, so its time
follows the total work, and the 40 calibration runs are 44 % of it. Each
spends its time in the transient, about 1.6 us of calibration and a
staircase after it. The staircases were therefore cut to the range that the
figures use. The calibration staircase has 28 pulses in place of 40 (4.5 mV
at the comparator, above the 4 mV limit, where the worst residual is
2.15 mV), and the walk testbench's staircases at words 10 and 2 end at 26 and
10 mV in place of 34 and 20 mV (the thresholds lie at 10.75 to 17.25 and
2.75 to 4.25 mV). The model testbench shares the walk testbench's code. The
pulses that the figures rest on are unchanged, and ``signoff sim`` of walk
and calibration at tt with two samples printed the same figures to the last
digit. A residual or threshold beyond the new ranges ends its testbench with
an error, which fails the row as a missed limit would. The fresh-clone CI run
of commit 479831a then printed every figure unchanged and took 1251 s.

The CI runs since then on a fresh clone with an empty HOME are given in the
following table, with the wall times that each run printed. Each
configuration runs at once beside the others, so the whole run follows the
channel's configuration.

.. list-table::
   :header-rows: 1

   * - Commit
     - What the run added
     - Whole run (s)
     - Channel configuration (s)
   * - db2aee1
     - all four blocks extracted, 40 ns staircases
     - 1475
     - 1459
   * - 3ce2813
     - documents only, the same GDS
     - 1835
     - not recorded here
   * - 479831a
     - the staircases cut to the range that the figures use
     - 1251
     - 1233
   * - 02914df
     - the last run before the pulsed calibration and the ToT
     - 1586
     - not recorded here
   * - 63988b2
     - three samples a trial (16 more cycles in every calibrating run),
       calibration_pulsed, the ToT pulses and the 1 V pulse
     - 1908
     - 1878 (spec 1769, faults 108)
   * - 4e8accc
     - documents only, every figure the same
     - 1793
     - 1773 (spec 1668, faults 105)
   * - 1d967cf
     - shared pulse shapes and schedule, the width error printed, every
       other figure the same
     - 1713
     - 1692 (spec 1590, faults 101)
   * - 99debfb
     - the test-pulse injector drawn, the wake-up and standby testbenches,
       the test pulses in every function run, six configurations
     - 2055
     - 2031 (spec 1914, faults 116)
   * - d0c1eb0
     - documents and the injector fault's context, every figure the same
     - 2132
     - 2115 (spec 1982, faults 132)
   * - 98fb71f
     - one shared device-row primitive (GDS XOR-identical) and the reset
       testbench's run loop, every figure the same; two runs
     - 2553 and 2624
     - 2534 (spec 2405, faults 128) and 2605 (spec 2445, faults 159)
   * - e2c8f21
     - documents only; failed, because the walk and model commands passed a
       run's default 30 minutes at tt
     - 6350
     - 6291 (spec 6030, faults 259)
   * - 1c59e84
     - the walk and model commands given 60 minutes a run, the worst value
       and range of every row the same
     - 6479
     - 6442 (spec 6121, faults 319)

The run of commit 63988b2 stays under 40 minutes with the added
testbenches, and ``make sim`` in its own fresh clone
beside ``make check`` (227 s, 242 s and 262 s in the three runs) added no
serial time. The run of 3ce2813 shows
that the machine's own speed moves the wall time by about a quarter.
The run of 99debfb, with the wake-up and standby testbenches added, took
2055 s, 345 s under the 40 minutes, and ``make sim`` beside it 305 s. The two
runs of 98fb71f, which simulate exactly what the run of d0c1eb0 did, took 2553
and 2624 s, over the 40 minutes. Every configuration and ``make sim`` ran 20
to 30 % slower in them, so the margin of about 270 s at the morning's speed is
less than the machine's own spread, and the CI time stands in the pending
list.

The run of commit e2c8f21, later on 24 December, changed documents only and
failed. The channel's, the core's and the injector's configurations took 1.9
to 2.5 times as long as in the second run of 98fb71f, and at each corner the
walk and model commands, which run five and four long transients of the whole
channel, took 26 to 30 minutes, so at tt both passed a run's default 30
minutes and their rows gave no value. Alone on the idle machine,
``signoff sim`` of each at tt took 24.5 and 26.3 minutes and printed the
figures of the earlier runs. The two commands now have 60 minutes a run in
the channel's configuration, and a run that does not finish in that time
still fails. The run of commit 1c59e84 then passed in 6479 s, with the worst
value and range of every row the same as in the runs of 98fb71f.

1.10 Calibration under pulses and upsets
----------------------------------------

The search once decided each trial on one sample, so one pulse over a
sampling edge could move the code silently. Each trial now takes three
samples, 40 ns apart, and decides by majority, which makes a trial six cycles
long and a quiet calibration 51.8 cycles long. Every calibrating testbench
and deck takes its timing from the done deadline of the channel harness
(52 cycles, pulses 50 ns later), so the change moved every pulse by 0.64 us,
exactly 16 clock periods, and kept its phase to the clock. The failures met
on the way are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pulsed calibration testbench's noise case ran about five times as
       long as the quiet case and was stopped after 9 minutes (tt, on the
       code before commit 1dd24fd).
     - Seeded noise over the whole 2.2 us run as a PWL of 0.25 ns steps puts
       a breakpoint every 0.25 ns.
     - Noise is applied from 6 ns before to 1 ns after each of the 24
       sampling edges, where the decisions rest, and zero elsewhere. The
       noise run then took 168 s against 113 s for the quiet run (slow_hot).
   * - Every configuration failed its lock check, which compares all seven
       locked limit files with the project's copies.
     - The limits of the test-pulse injector and of the drawn channel top
       had been added to the lock and not copied.
     - Both files are copied. No configuration includes them yet, and their
       rows stand in the pending list.
   * - A trial Yosys synthesis of the tripled logic gave 38 flops in place of
       60 with keep on the three copy variables.
     - Yosys merges flops with identical inputs, and the slang front end
       gives a variable's keep to its wire only.
     - keep is placed on the process that holds the copies, whose
       attributes slang gives to its flops. The routed netlist holds 60
       flops, 33 of them copies.
   * - Icarus printed "sorry: constant selects in always_* processes are not
       fully supported" for two selects in the new next-state block, and the
       reset test fails on any compiler message.
     - Icarus does not support a constant part select inside always_comb.
     - The selects are continuous assignments that the block reads.
   * - The planted fault sat_at_full_scale no longer applied to the logic.
     - Its hunk named the two-bit phase of the one-sample search.
     - The patch is rewritten for the new compare with the same slip. It
       still fails three cases of the logic testbench.

The noise of the pulsed calibration testbench was sized at tt. Noise of
0.2 mV rms at the anode gave 0.61 mV rms at the comparator (``signoff sim``
of commit 1dd24fd), so the source was set to 0.17 mV for about the 0.5 mV of
the noise testbench's path figure. The fresh-clone CI run of commit 63988b2
measured 0.45, 0.54, 0.34 and 0.37 mV rms at tt, slow, slow_hot and fast in
the noise windows, the path gain setting the spread. In that run the codes
for the quiet case, the pulses on the edges, the pulses off the edges and the
noise were 33, 32, 32 and 33 at tt, 29, 25, 25 and 29 at slow, 30, 27, 27
and 30 at slow_hot, and 39, 36, 36 and 39 at fast, so the code error was 0
at every corner and no case ended with sat. The pulses move the code by one
to four steps through the coupling capacitor, alike on and off the edges,
and most at slow, where the path gain is highest.

Three slips of the logic were planted on scratch copies and are kept as
faults: every trial decided by its third sample alone (three failing pulsed
cases of the logic testbench, codes 18, 50 and 82 against 1, 34 and 67), code
bit 3 taken from one copy alone (28 wrong outputs in the upset test), and keep
removed from the copies (11 voted flops in the routed netlist against at
least 33).

1.11 Time over threshold
------------------------

The walk testbench times both edges of its pulses and reads a table of delay
against ToT fitted at tt. The failures met are given in the following table
(walk testbench at tt on uncommitted code, all four blocks extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the wide, narrow and MCP-shaped pulses after the walk pulses in
       the walk run, 40 ns apart, the 500 mV pulse read a shorter ToT than the
       350 mV one (3.017 against 3.059 ns).
     - Every pulse moves the baseline through the coupling capacitor for
       about 1 us. A 40 mV pulse after those 27 pulses read 0.119 ns late
       with a ToT 0.525 ns short.
     - The other shapes get a run of their own at the walk word, and 350 and
       500 mV follow the walk pulses 100 ns apart.
   * - The corrected delay of the 500 mV MCP-shaped pulse came out 0.45 ns
       late.
     - The table extended its last segment, and MCP-shaped pulses have ToTs
       of 3.7 to 7.3 ns against 3.23 ns at 500 mV on the standard pulse.
     - Above its last point the table holds the last delay.

The 40 ns spacing of the shaped pulses was set by a recovery run at tt, word
8, from a script outside the project on the same extracted blocks. A 500 mV
MCP-shaped pulse delays a 40 mV pulse by 18 to 20 ps and shortens its ToT by
0.10 to 0.12 ns from 20 to 100 ns after it, a slow shift through the coupling
capacitor that decays with about 1 us (8.9 ps and 0.045 ns after 900 ns). The
fast recovery of out and the front end has fallen below 2 ps by 40 ns, while a
pulse 15 ns after it read 0.24 ns late. The shaped pulses were first run at
40, 100, 200 and 500 mV, and the spread of every shape was the same to 1 ps
without 100 mV, which was left out.

The walk testbench at tt took 696 s of ngspice CPU time in three runs before
the change (commit 4f221c0) and 913 s in four runs after it (commit 3e8638e),
31 % more, of which the threshold runs, the same decks in both, account for
9 % through the load of the machine.

1.12 Large pulses, pulse rate and the first command
---------------------------------------------------

The double-pulse testbench now applies, in this order, an isolated 40 mV
pulse, an isolated 200 mV pulse, the 200 mV pair, and a 1 V pulse with a 40 mV
pulse 40 ns after it. The isolated 40 mV pulse comes before any large pulse,
because each large pulse lifts in through the coupling capacitor for
microseconds. The failures met are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``make sim`` on a fresh clone stopped with "layout of mastic_bias:
       there is no file build/gds/mastic_bias.gds".
     - The target built only the logic, while the channel configuration
       takes every leaf from its layout. CI drew the layouts first in
       ``make check``, so it never saw the fault.
     - ``make sim`` depends on the layouts, and CI runs it in its own fresh
       clone beside ``make check``.
   * - The rate testbench's first run ended with an error after printing its
       figures.
     - The calibrated code was a numpy integer, which the JSON writer of the
       results refuses.
     - The code is written as an integer.
   * - An estimate of the rate shift from the delay's slope against pulse
       amplitude came out three times too small (26.8 against 78.2 ps at
       20 MHz).
     - A slow rise of in delays the comparator more than the same loss of
       pulse amplitude (22.6 against 7.65 ps per mV), most likely through the
       comparator's idle point. No run has isolated that cause.
     - The testbench prints the measured rise of in beside its coupling
       estimate and the shift per millivolt of rise.

About 24 ps of the 36 ps overload shift at tt follow from the 1.06 mV that the
1 V pulse leaves on in, at the 22.6 ps per mV of the rate run, and the rest is
the channel's own recovery 40 ns after the overload. The design review quoted
23 to 27 ps for the same case from a testbench whose reference pulse was not
recorded. The figures here compare with a 40 mV pulse placed before any large
pulse, so they hold the whole effect of the coupling capacitor.

Every probe of ``make rate`` (commit d251480, tt, word 10, all four blocks
extracted) is given in the following table. Times run from the train's first
pulse, and the train ends at 2 us. The estimate of in's rise sums, for every
earlier pulse of amplitude A, a step of A x 1 ns / 1 us decaying with 1 us.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 16 16

   * - Rate
     - Phase
     - Time (us)
     - Delay shift (ps)
     - Rise of in (mV)
     - Estimate (mV)
     - Shift per rise (ps/mV)
   * - 1 MHz
     - during
     - 0.52
     - 3.7
     - 0.171
     - 0.157
     - 21.8
   * - 1 MHz
     - during
     - 1.52
     - 4.6
     - 0.208
     - 0.192
     - 21.9
   * - 1 MHz
     - after
     - 2.12
     - 2.9
     - 0.135
     - 0.127
     - 21.7
   * - 1 MHz
     - after
     - 2.52
     - 2.5
     - 0.117
     - 0.112
     - 21.5
   * - 1 MHz
     - after
     - 3.04
     - 2.0
     - 0.093
     - 0.090
     - 21.3
   * - 5 MHz
     - during
     - 0.52
     - 12.3
     - 0.534
     - 0.480
     - 23.1
   * - 5 MHz
     - during
     - 1.52
     - 21.2
     - 0.897
     - 0.811
     - 23.7
   * - 5 MHz
     - after
     - 2.12
     - 18.9
     - 0.801
     - 0.731
     - 23.6
   * - 5 MHz
     - after
     - 2.52
     - 12.9
     - 0.558
     - 0.517
     - 23.1
   * - 5 MHz
     - after
     - 3.04
     - 8.0
     - 0.351
     - 0.331
     - 22.6
   * - 20 MHz
     - during
     - 0.48
     - 41.3
     - 1.819
     - 1.608
     - 22.7
   * - 20 MHz
     - during
     - 1.48
     - 78.2
     - 3.500
     - 3.125
     - 22.3
   * - 20 MHz
     - after
     - 2.12
     - 76.0
     - 3.354
     - 3.033
     - 22.7
   * - 20 MHz
     - after
     - 2.52
     - 52.3
     - 2.249
     - 2.060
     - 23.3
   * - 20 MHz
     - after
     - 3.04
     - 31.3
     - 1.341
     - 1.248
     - 23.3

The newcomer step of CI was tested alone, as root with HOME set to an empty
folder, on commits 11a5663 (171 s, with an otherwise empty environment) and
70efa09 (175 s). The function testbench at tt printed 0 errors, 51.8 cycles,
code 73 and 6.05 mW both times, and the editable install of the package
pointed to the same tree before and after.

1.13 Test pulse and standby
---------------------------

The test-pulse injector is a sink of 16 units (low) and 60 more (high)
mirrored from its own 25 uA reference branch, which the bias block feeds from
a new pfet finger group, and each sink is switched onto in by its own nfet.
A one-shot starved from the injector's gate line sets the pulse width from
the rising edge of tp. In standby the bias block pulls every gate line to a
rail, the core opens its feedback resistor and clamp and pulls drive low, and
the logic gates its clock behind the kit's clock-gate cell while a wake
counter of 250 cycles waits for the coupling capacitor and the replica gate
filter before a new calibration. The failures met are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The injector's switches released their channel charge into in as
       their gates fell, adding about 30 % to the peak of a test pulse.
     - Fast driver edges on the switch gates.
     - Each switch gate is pulled down through a device starved from the
       injector's gate line, which cut the bump to about 2 %.
   * - An RC on the switch gates never let them reach vdd within 1 ns
       (36 mV more drop at slow_hot), and the width followed the threshold.
     - The RC was sized for the edge, not for the settled gate.
     - Replaced by the starved pull-down above.
   * - At slow_hot the one-shot collapsed or the drive stalled at 1.25 V.
     - The NAND's nfets were too small for the drivers' load on its output.
     - 3 um NAND nfets against a 6 um pfet on the delay node.
   * - The drawn injector's pulse was 1.4 to 1.9 ns wide against 1.1 to
       1.4 ns on its schematic.
     - 17 to 30 fF of wiring on the drive nodes.
     - The switch row was moved beside the logic and the starved devices
       resized to 5 and 16 units.
   * - The drawn injector first put 0.109 pF on in, against at most 0.1 pF.
     - Other nets' columns crossed the in track, which ran to the block edge.
     - in rises to its own track under the rail and ends at the switch row
       (0.097 pF at slow_hot).
   * - The high driver's pfet took its source from the tp_high pin, so a
       logic input supplied the switch's gate charge.
     - A gate-free enable in the first drawing.
     - The driver runs from vdd behind a wide pfet enabled by tp_high.
   * - Larger mirror units for matching (8 x 1 um, then 4 x 0.5 um) were
       tried and dropped. The 1 um units held about a nanosecond of their
       own current as channel charge, and the wider 0.5 um drains drew a
       16 to 21 mV spike from in when a switch closed.
     - The sink's own charge against a 1 ns pulse.
     - The 2 x 0.25 um unit stays. Its mismatch gives 4.4 % sigma of the
       low pulse over 10 samples (row test_pulse_low_mismatch met, the aim
       of 3 % missed), and the datasheet states it.
   * - The equivalent amplitudes read 8.3 to 9.2 mV for a low test pulse
       whose block peak was 9.1 to 10.7 mV.
     - They were scaled linearly from the 40 mV pulse, and the path's gain
       rises with amplitude, so a true 10 mV standard pulse read 9.11 mV.
     - The function testbench adds 10 and 50 mV standard pulses, and each
       test pulse is read against the peaks of all five standard pulses, as
       the equivalent amplitude is defined.
   * - With the bias block's itp in place of an ideal 25 uA, the high test
       pulse read 56.5 mV at tt (limit 57.5).
     - The itp fingers run about 5 % high into the injector's diode, as the
       bias block's other sink units do.
     - The high sink has 60 units in place of 64, which gives 44.2 to
       53.6 mV over the four corners.
   * - The logic's synthesis failed on the clock gate.
     - Its instance was named cell, a keyword of SystemVerilog.
     - Renamed.
   * - The first routed logic drew 26 uA in sleep.
     - The stock clock-tree step put six clock buffers and three delay
       buffers on the free clock, each about 2.8 uA.
     - The tree is built for the gated clock only, and hold repair covers
       the 0.66 ns of skew.
   * - The Icarus upset test never calibrated.
     - The wake counter started unknown, so the search never began.
     - The test powers up with sleep and rst_n both asserted, as the
       datasheet asks.
   * - The first core with standby failed LVS.
     - The old tie from the clamp's gate to its drain was still drawn.
     - The clamp's gate is routed to the sharp riser.
   * - A met3 notch under 0.3 um where the feedback riser met its via pad.
     - The bar was narrower than the pad.
     - The bar is as tall as the pad.
   * - The feedback switch at sharp cost 47 to 62 ps of delay on a 120 mV
       pulse, and an nfet alone between the resistor's halves was nearly
       off at the clamped idle point near 1 V.
     - The switch's channel loaded sharp, and an nfet loses its drive near
       1 V.
     - A transmission gate between the two 40 kohm halves, where its
       capacitance sits behind 40 kohm. The delay grew by 18 to 30 ps.

1.14 Line threshold per count at slow_hot
-----------------------------------------

With the standby switches drawn into the core, the walk testbench's line
threshold per count at slow_hot read 1.75 mV against its project row of 0.6
to 1.7 mV (1.63 mV in the CI run of commit 1d967cf). The diagnosis and the
three attempts used a finer stair than the walk testbench (0.1 mV steps in
place of 0.5 mV, words 10 and 2, slow_hot, one thread a run), on copies of
main at commit 4858a16 that were not committed. The cases below put the
schematic of one block in place of its extracted netlist, or add parts of the
extracted core's wiring to the schematic as capacitance to vss.

.. list-table::
   :header-rows: 1

   * - Case
     - Per count (mV)
   * - All four blocks extracted
     - 1.75 (word 10 at 17.85 mV, word 2 at 3.85 mV)
   * - All four blocks from their schematics
     - 1.41 (14.25 and 2.95 mV)
   * - Schematic core, the other blocks extracted
     - 1.50
   * - Schematic bias block, gain stage or input stage, the rest extracted
     - 1.70, 1.725 and 1.75
   * - Schematic core with its standby devices bypassed one at a time
     - 1.40 to 1.4125
   * - Schematic core with all the extracted core's capacitance
     - 1.6125
   * - Same, with only trimp and trimn's (about 40 fF each)
     - 1.5125
   * - Same, with only the comparator's internal nodes' or the DAC's steer
       lines'
     - 1.4625 and 1.45

The core's wiring is the larger part, and on it the trim nodes. Each pulse is
about a nanosecond long, and trimp sits behind the 13 kohm bridge, so its
wiring slows the first stage's answer to the pulse, while a trim step is a DC
current. The pulse then needs more amplitude for each step. The two met3 trim
buses of the DAC's switch row ran 0.3 um apart, which put 9.3 fF between
trimp and trimn. The standby switches themselves cost nothing on the
schematic. The attempts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Per count (mV)
     - Result
   * - 1. Feedback resistor of the first inverter at 76 kohm in place of
       80 kohm, for a faster drive node.
     - 1.75
     - No change; the trim nodes, not drive, set the lag. Dropped.
   * - 2. Bridge of 8.9 kohm (l = 8 um) and of 6.9 kohm (l = 6 um) in place
       of 13 kohm, in the schematic and the layout.
     - 1.7125 and 1.675
     - Met with 6.9 kohm, by 0.025 mV.
   * - 3. The DAC's trimn bus dropped to the comparator's, 1.1 um under
       trimp, alone and with bridges of 6.9 kohm (l = 6 um) and 7.9 kohm
       (l = 7 um).
     - 1.725 alone, 1.6625 and 1.675
     - Kept with 6.9 kohm.

The core keeps the 6.9 kohm bridge and the spread buses. The first stage's
gain falls to 3.9 at tt and 3.6 at slow_hot (comparator noise testbench), the
comparator's own input-referred noise at slow_hot reads 0.268 mV rms against
0.228 mV in the CI run of commit 1d967cf, and the comparator overdrive
0.91 mV at slow and 0.47 mV at slow_hot against 1.41 and 0.91 mV there,
because less of the pulse waits on the trim nodes. The core's configuration still ends in SIGNOFF PASS with these two
changes. These figures are from single-bench runs on a copy. The fresh-clone
CI run of commit 99debfb then gave a threshold per count of 1.19, 1.00, 1.63
and 1.31 mV at tt, slow, slow_hot and fast from the walk testbench's 0.5 mV
staircases, with every other row met.

2. Power-up run
===============

The power-up case of design review R1 is run by ``make power-up`` outside CI,
on the schematic at tt with plain ngspice and the kit's tt models. vdd and
iref ramp from zero to their full value in 1 us, with the 10 nF anode coupling
capacitor empty at the start. rst_n is released at 11 us with word 10, and
pulses of 40, 200 and 3 mV follow the calibration.

The first run, on 22 December 2026, found the bias block's dead operating
point: the channel drew 0.09 mW (iref alone), the search read high at every
trial and ended at code 127 with sat raised, and no pulse fired. After the fix
of section 1.1 the run of the same day gave the results below, on the first
comparator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cycles from reset release to done
     - 35.5
   * - Final code (c0 + 4 x word)
     - 75, sat low
   * - 40 mV and 200 mV pulses
     - one clean edge each, delays 1.65 and 1.35 ns
   * - 3 mV pulse
     - no edge
   * - Idle power
     - 5.83 mW
   * - Errors
     - 0

The run was repeated on 23 December 2026 after the comparator repair of
section 1.5, with rst_n released at 11.01 us, halfway between clock edges. It
simulates the schematics, not the drawn core, and gave the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cycles from reset release to done
     - 35.3
   * - Final code (c0 + 4 x word)
     - 73, sat low
   * - 40 mV and 200 mV pulses
     - one clean edge each, delays 1.49 and 1.26 ns
   * - 3 mV pulse
     - no edge
   * - Idle power
     - 6.05 mW
   * - Errors
     - 0

The run was repeated once more on 23 December 2026 (commit 0ab8191) with the
search of three samples a trial, whose pulses now start at the done deadline
of the channel harness plus 50 ns (13.14 us). It still simulates the
schematics of the four blocks, which have lost their wire-load estimates
since they were drawn, so its figures are not those of the drawn channel. It
gave the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cycles from reset release to done
     - 51.3
   * - Final code (c0 + 4 x word)
     - 73, sat low
   * - 40 mV and 200 mV pulses
     - one clean edge each, delays 1.47 and 1.25 ns
   * - 3 mV pulse
     - no edge
   * - Idle power
     - 6.05 mW
   * - Errors
     - 0

The release at 11.01 us falls 10.5 ns before a rising clock edge, against
30.5 ns in the channel testbenches, so the same search counts half a cycle
fewer here.

The run was repeated on 24 December 2026 on main at commit c46c967, with the
test-pulse injector, the standby switches and the 6.9 kohm bridge in place and
the release moved to 11.51 us. It simulates the five analog blocks extracted
from their layouts at tt (as every run since the leaves were drawn). Sleep is
held high until 1.01 us and rst_n low until 11.51 us, so that the wake-up
wait of 250 cycles ends before reset is released and the search starts from
reset as in flight. An earlier run of the same deck at commit faa2219, with
the 13 kohm bridge, gave the same code and cycles, test pulses of 10.38 and
53.39 mV, 1.654 ns at 40 mV and 6.09 mW.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cycles from reset release to done
     - 51.78
   * - Final code (c0 + 4 x word)
     - 73, sat low
   * - Threshold delay at 40, 200 and 50 mV (ns)
     - 1.627, 1.365 and 1.578
   * - Low and high test pulses, equivalent amplitude (mV)
     - 10.38 and 53.61
   * - Idle power
     - 6.11 mW
   * - Errors
     - 0

3. Crossing runs
================

The four sign-off corners leave out the crossings that the supply and
temperature ranges allow. Each block's shortest testbench was therefore run
once at the five crossings below, on the schematic with estimated wire loads,
by ``make crossings`` on 23 December 2026. For each testbench the target runs
the command below and keeps its log in build/crossings/. It is not part of
``make check`` and gates nothing, so every figure is compared below with the
block budgets of the architecture (MASTIC architecture, section 3). The tt figures
quoted for comparison come from ``signoff sim signoff/mastic.toml BENCH
--corner tt`` on the same day.

.. code-block:: sh

   signoff sim benches/crossings.toml BENCH -j 2 --out build/crossings/BENCH \
     --corner fast_cold_high_rc,fast_hot_low_vdd,slow_hot_high_rc,typical_cold,typical_hot

The crossings are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - fast_cold_high_rc
     - ff
     - 1.98
     - -30
     - high
   * - fast_hot_low_vdd
     - ff
     - 1.62
     - 70
     - low
   * - slow_hot_high_rc
     - ss
     - 1.62
     - 70
     - high
   * - typical_cold
     - tt
     - 1.80
     - -30
     - typical
   * - typical_hot
     - tt
     - 1.80
     - 70
     - typical

3.1 Input stage
---------------

The input stage was run on the bias block with the gain stage as its load
(block_input testbench). Its figures at the crossings are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - fast_cold_high_rc
     - fast_hot_low_vdd
     - slow_hot_high_rc
     - typical_cold
     - typical_hot
   * - Return loss, 10 to 500 MHz (dB)
     - at least 10
     - 21.0
     - 24.2
     - 21.6
     - 21.0
     - 23.6
   * - Input impedance at 100 MHz (ohm)
     - 50
     - 43.7
     - 48.7
     - 54.8
     - 43.6
     - 51.3
   * - Gain from in to cg_sig at 100 MHz
     - about +2
     - +2.72
     - +1.72
     - +2.15
     - +2.31
     - +1.99
   * - Bandwidth (GHz)
     - above 1.5
     - 3.64
     - 4.60
     - 3.20
     - 4.09
     - 3.88
   * - vg residual 30 ns after a 200 mV pulse (% of kick)
     - at most 1
     - 0.51
     - 0.60
     - 0.54
     - 0.56
     - 0.56
   * - DC level at in (V)
     - near 0.25
     - 0.292
     - 0.221
     - 0.284
     - 0.248
     - 0.260
   * - Stage current (mA)
     - 1.35 at typical
     - 1.47
     - 1.42
     - 1.37
     - 1.43
     - 1.43

Return loss, bandwidth and vg settling are met at every crossing. The gain
reaches +2.72 at fast_cold_high_rc, which drives the path gain out of its budget
(section 3.3). The stage current lies above 1.35 mA at every crossing, as it
does at tt (1.43 mA), because the replica carries 156 uA there.

3.2 Bias block
--------------

The bias block was run alone with test mirror units (block_bias testbench).
The table below gives its unit currents and the margins under its cascodes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - fast_cold_high_rc
     - fast_hot_low_vdd
     - slow_hot_high_rc
     - typical_cold
     - typical_hot
   * - Tail unit (uA)
     - 25
     - 27.5
     - 25.7
     - 24.9
     - 26.6
     - 25.8
   * - Cascoded tail unit (uA)
     - 25
     - 27.1
     - 26.1
     - 25.5
     - 26.3
     - 26.3
   * - DAC unit (uA)
     - 1.0
     - 1.131
     - 1.083
     - 0.989
     - 1.054
     - 1.054
   * - Replica cell (uA)
     - 150
     - 160.9
     - 154.9
     - 151.1
     - 156.2
     - 156.3
   * - Block current with iref (mA)
     - 0.3
     - 0.308
     - 0.299
     - 0.293
     - 0.301
     - 0.301
   * - Tail cascode margin over saturation (mV)
     - above 0
     - 67.8
     - 75.2
     - 100.4
     - 76.3
     - 89.9
   * - DAC cascode margin over saturation (mV)
     - above 0
     - 68.4
     - 92.9
     - 100.0
     - 68.7
     - 98.1

Both margins stay positive at every crossing. The unit currents run 4 to 5 %
high at tt and reach their largest values at fast_cold_high_rc, where the
DAC unit is 13 % and the tail units 8 to 10 % above nominal. The
architecture gives these currents no tolerance of their own, and their effect
is judged in the gain stage and the DAC step below.

3.3 Gain stage
--------------

The gain stage was run on an ideal 25 uA bias reference with the comparator
pair as its load (block_gain testbench). The table below gives its figures
and the path gain, which is the product of the input stage's and the gain
stage's gains printed at the same crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - fast_cold_high_rc
     - fast_hot_low_vdd
     - slow_hot_high_rc
     - typical_cold
     - typical_hot
   * - Gain at 1 MHz
     - -2.5 +- 30 %
     - -2.74
     - -2.30
     - -2.52
     - -2.62
     - -2.45
   * - Bandwidth (GHz)
     - above 0.9
     - 1.27
     - 1.71
     - 1.09
     - 1.42
     - 1.36
   * - Output common-mode drop from vdd (V)
     - 0.5 +- 0.1
     - 0.545
     - 0.429
     - 0.579
     - 0.483
     - 0.506
   * - Tail current (mA)
     - 0.6 to 0.8
     - 0.692
     - 0.693
     - 0.704
     - 0.699
     - 0.700
   * - Output noise, 1 MHz to 2 GHz (mV rms)
     - printed
     - 0.537
     - 0.582
     - 0.621
     - 0.512
     - 0.612
   * - Settling after a 0.4 V overload (ns)
     - printed
     - 0.87
     - 0.62
     - 0.98
     - 0.76
     - 0.81
   * - Path gain, input gain at 100 MHz times stage gain at 1 MHz
     - 5 +- 30 %
     - -7.45
     - -3.96
     - -5.42
     - -6.06
     - -4.86

The gain stage meets its own budgets at every crossing. The path gain does
not: at fast_cold_high_rc it is -7.45, 49 % above the nominal 5, against
the 30 % budget. The input stage's gain (+2.72) contributes a factor of
1.30 over tt and the gain stage's a factor of 1.09. Note that the testbench's
ideal reference keeps the tail at 25 uA a unit, while the bias block delivers
27.1 uA at fast_cold_high_rc and 25.5 uA at slow_hot_high_rc. Scaled by those
currents, the common-mode drop in the channel is about 0.60 and 0.59 V there,
at the edge of its budget.

3.4 Comparator and trim DAC
---------------------------

The comparator was run after its repair of section 1.5, on the bias block
with the TDC load (block_comparator testbench around mastic_core, still with
the comparator's wire-load estimates), and the trim step was taken by DC
sweeps of the core's schematic without them (core_step testbench). The
overdrive is the smallest standard pulse above the DC switching point that
fires the core, with the baseline 1.5 mV under that point. The results are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - fast_cold_high_rc
     - fast_hot_low_vdd
     - slow_hot_high_rc
     - typical_cold
     - typical_hot
   * - Overdrive, worst of codes 1, 34 and 67 (mV)
     - at most 2.2
     - 0.34
     - 0.38
     - 0.59
     - 0.38
     - 0.38
   * - Overdrive at code 100, baseline at code 34 (mV)
     - printed
     - 9.2
     - 9.5
     - 16.7
     - 9.4
     - 11.4
   * - Rise time of out into the TDC load (ps)
     - under 150
     - 61
     - 78
     - 100
     - 77
     - 77
   * - Fall time of out into the TDC load (ps)
     - under 150
     - 41
     - 61
     - 70
     - 49
     - 58
   * - Delay of a pulse 100 mV above the switching point (ns)
     - printed
     - 0.41
     - 0.47
     - 0.59
     - 0.45
     - 0.49
   * - Core current (mA)
     - 0.8 at typical
     - 1.27
     - 1.06
     - 0.89
     - 1.00
     - 1.07
   * - Trim step, least and greatest of 7 segments (mV)
     - 1.0 to 1.5
     - 1.16 to 1.19
     - 1.14 to 1.18
     - 1.33 to 1.38
     - 1.09 to 1.12
     - 1.23 to 1.27
   * - Switching point at code 34 (mV)
     - printed
     - -2.32
     - 0.87
     - 6.03
     - 1.95
     - 0.67
   * - Failed DC sweeps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The comparator fires within 0.6 mV of its switching point and the trim step
stays within its window at every crossing. Before the repair the comparator
did not fire 2.2 mV above its switching point at slow_hot_high_rc, and the
step reached 1.54 mV there. The core current lies above its budget at every
crossing.

3.5 Misses
----------

The crossings found the misses below. Each stands in the pending list of the
channel's sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 17 13 20 20

   * - Figure
     - Crossing
     - Value
     - Budget
     - Cause
   * - Path gain, input gain times stage gain
     - fast_cold_high_rc
     - -7.45
     - 5 +- 30 %
     - The input cells run at a fixed current, so their gain gm x RD rises
       with cold, fast devices and high resistors.
   * - Core current (mA)
     - all five, and tt
     - 0.89 to 1.27
     - 0.8 at typical
     - The bounded first stage and the four-inverter buffer.
   * - Input stage current (mA)
     - all five, and tt
     - 1.37 to 1.47
     - 1.35 at typical
     - The replica carries 156 uA at tt, 4 % above 150 uA, from the bias
       block's sink unit.

3.6 Drawn blocks at the crossings
---------------------------------

Once the input stage, gain stage and bias block were drawn, their testbenches
were run again at the five crossings on the extracted blocks (the crossing
configuration takes every leaf from its layout), by

.. code-block:: sh

   make crossings CROSSING_BENCHES="block_input block_bias block_gain"

on 23 December 2026 at commit db2aee1. Every block works at every crossing,
and the figures are given below. The comparator and DAC were not run again,
because the core's drawing did not change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - fast_cold_high_rc
     - fast_hot_low_vdd
     - slow_hot_high_rc
     - typical_cold
     - typical_hot
   * - Return loss, 10 to 500 MHz (dB)
     - at least 10
     - 21.1
     - 23.8
     - 21.5
     - 21.0
     - 23.4
   * - Input impedance at 100 MHz (ohm)
     - 50
     - 43.8
     - 48.7
     - 54.7
     - 43.6
     - 51.2
   * - Gain from in to cg_sig at 100 MHz
     - about +2
     - +2.72
     - +1.72
     - +2.16
     - +2.32
     - +1.99
   * - Input stage bandwidth (GHz)
     - above 1.5
     - 3.02
     - 3.74
     - 2.71
     - 3.35
     - 3.18
   * - Input stage current (mA)
     - 1.35
     - 1.47
     - 1.41
     - 1.38
     - 1.43
     - 1.43
   * - Tail unit current (uA)
     - 22.5 to 27.5
     - 27.3
     - 25.6
     - 25.0
     - 26.6
     - 25.8
   * - DAC unit current (uA)
     - 1
     - 1.08
     - 1.04
     - 1.03
     - 1.05
     - 1.05
   * - Headroom of the tail unit over its saturation voltage (mV)
     - positive
     - 67
     - 75
     - 101
     - 76
     - 90
   * - Stage gain
     - -3.25 to -1.75
     - -2.77
     - -2.33
     - -2.53
     - -2.65
     - -2.47
   * - Stage bandwidth (GHz)
     - above 0.9
     - 1.10
     - 1.38
     - 0.96
     - 1.21
     - 1.15
   * - Stage output drop from vdd (V)
     - 0.5 +- 0.1
     - 0.556
     - 0.435
     - 0.573
     - 0.489
     - 0.507

The input stage still draws 1.38 to 1.47 mA against its 1.35 mA budget
(section 3.5). The gain stage's bandwidth comes within 7 % of its budget at
slow_hot_high_rc, where its extracted source buses load it most.

4. Behavioural model
====================

The model (model/mastic_channel.va) is fitted by the model testbench at each
corner. The path gain and two front-end poles come from an AC run of the
channel from in to gp - gn, fitted over 1 MHz to 3 GHz. The step and the zero
come from slow input ramps of the extracted core at the channel's code and 16
codes away, and the gain at the trip from the output edge of the coarse ramp.
The comparator's linear range, two poles and the share of the later gain
between its second stage and its edge are fitted to the core's delays for
three pulses shaped by the fitted front end, with peaks of the path gain times
40, 100 and 200 mV and the baseline at the channel's rest level. The fixed
delay takes up the mean difference. Among the fits whose walk on those pulses
lies within 2 ps of the best, the one whose firing threshold (the smallest
shaped pulse that fires, found by bisection) lies nearest the core's is
taken.

The fit took the two attempts below. Each ran the model testbench at all four
corners through ``signoff sim`` on 23 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Attempt
     - Result
     - Cause and change
   * - 1. Walk alone, later gains equal, second pole up to 60 ps, switching
       points from one ramp at 0.2 mV/ns
     - walk error 0.006 to 0.021 ns, met. The model's line threshold per word
       count came out 9 % (tt) to 18 % (slow_hot) above the transistors', and
       its own calibration took the word below theirs at three corners.
     - A first stage slow enough to give the walk also took a pulse's peak
       down, so the model needed more pulse to fire. The later gains and a
       slower second pole were freed, and the firing threshold chooses among
       equal walk fits. A ramp of 0.2 mV/ns also read the switching point
       0.26 mV high at tt, so a fine ramp at 0.002 mV/ns follows it.
   * - 2. As built
     - walk error 0.005 to 0.008 ns, the same word as the transistors at every
       corner, firing threshold within 6.6 to 13.3 % of the core's
     - kept

The first run of attempt 2 ran out of memory. spicelib needed 15 GB to read
one raw file of 480 candidates, so the candidates now run 40 to a file, with
the output interpolated onto the print step. In the threshold sweep of ``make
records``, whose print step lay below its largest step, the interpolation gave
outputs of up to 115 V. That sweep now runs without it, and every model
output of the fit and the sweep is checked against its rails.

The fitted parameters and errors of attempt 2 are given in the following
table (extracted core, schematic front end).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Path gain G
     - -5.46
     - -6.93
     - -3.88
     - -4.34
   * - Front-end poles (ps)
     - 177, 74
     - 203, 74
     - 155, 74
     - 155, 69
   * - Step at the comparator input (mV)
     - 1.175
     - 1.137
     - 1.131
     - 1.180
   * - Channel offset at the comparator input (mV)
     - 1.26
     - 6.72
     - 5.78
     - -5.70
   * - Gain at the trip (coarse ramp)
     - 24400
     - 22900
     - 21200
     - 18500
   * - Comparator linear range (mV)
     - 800
     - 800
     - 375
     - 800
   * - Comparator poles (ps)
     - 331, 300
     - 704, 5
     - 386, 375
     - 483, 80
   * - Second stage and edge gains
     - 5.7, 3800
     - 11.7, 1940
     - 3.8, 2560
     - 4.7, 3150
   * - Fixed delay (ns)
     - 0.138
     - 0.309
     - 0.212
     - 0.153
   * - Walk mismatch on the block pulses (ps)
     - 1.1
     - 1.7
     - 2.9
     - 0.5
   * - Core's firing threshold over its distance to the trip
     - 1.303
     - 1.412
     - 1.369
     - 1.236
   * - Model's firing threshold error (%)
     - 6.6
     - 13.3
     - 9.1
     - 10.1
   * - Walk error at 40 mV (ns)
     - 0.007
     - 0.008
     - 0.005
     - 0.006
   * - Walk error at 200 mV (ns)
     - 0.001
     - 0.005
     - 0.000
     - 0.003
   * - Delay error at 100 mV (ns)
     - -0.007
     - -0.011
     - -0.006
     - -0.008

Once the input stage, gain stage and bias block were drawn, the same
testbench fitted the model to the channel with all four blocks extracted. Its
parameters and errors in the CI run of commit db2aee1 are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Path gain G
     - -5.53
     - -7.04
     - -3.93
     - -4.39
   * - Front-end poles (ps)
     - 217, 49
     - 232, 49
     - 190, 53
     - 190, 49
   * - Step at the comparator input (mV)
     - 1.175
     - 1.190
     - 1.174
     - 1.136
   * - Channel offset at the comparator input (mV)
     - 1.27
     - 6.44
     - 5.42
     - -5.17
   * - Comparator linear range (mV)
     - 1250
     - 1000
     - 1250
     - 1250
   * - Comparator poles (ps)
     - 331, 300
     - 704, 20
     - 386, 375
     - 483, 80
   * - Second stage and edge gains
     - 6.7, 4490
     - 6.0, 4030
     - 21.1, 1400
     - 18.0, 1200
   * - Fixed delay (ns)
     - 0.139
     - 0.295
     - 0.205
     - 0.156
   * - Model's firing threshold error (%)
     - 6.5
     - 13.4
     - 9.0
     - 10.0
   * - Walk error at 40 mV (ns)
     - 0.007
     - 0.002
     - 0.016
     - 0.002
   * - Walk error at 200 mV (ns)
     - 0.014
     - 0.018
     - 0.005
     - 0.003

The front end's first pole grew by 29 to 40 ps once the three blocks were
drawn, which is consistent with the gain stage's lower extracted bandwidth
(section 1.7).

The poles and gains differ between corners more than the circuit does,
because several sets give walks within a picosecond of each other. The set
chosen is the one whose firing threshold fits best, and the walk is what the
testbench judges.

Two circuit slips were tried as the fault that moves a figure of the model,
with the model of attempt 1. Neither fails the walk error row, because the
model testbench refits the model to the faulty blocks and the model then
follows them. Both were run by ``signoff sim`` at tt on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slip
     - Model testbench
     - Outcome
   * - Degeneration resistors at l = 1.98 in place of 19.8
     - gain -11.6, word 15, walk error 0.008 ns
     - The walk testbench's threshold per count falls to 0.56 mV, under the
       0.6 mV row. Kept as the planted fault degeneration_length.
   * - Gain stage tail at l = 4 in place of 1
     - gain -3.93, walk error 0.019 ns
     - The threshold per count stays inside its row. Not kept.

5. Calibration logic
====================

The logic testbench runs 60 cases through d_cosim, with the behavioural model
as the comparator. Its Icarus reset test samples code, done and sat 226 times
after reset is asserted and released, with every input unknown while reset is
held. Two faults of the testbench itself were mended on the way: a relative
run folder that broke the path to vvp, and a check that refused code 127
without sat. The logic needed no change. Eight slips were tried on
scratch copies of the logic. Seven were caught, among them the word captured
at the second edge (one failing case) and sat left out of the reset (226
unknown outputs). A comparator synchroniser cut to one flop was not caught,
because the event-free model and d_cosim have no metastability. The planted
fault sat_at_full_scale (a sum of exactly 127 taken as out of range) fails
three cases.

The stock OpenROAD flow places and routes mastic_cal on sky130hd with
CORNERS = slow fast, using the kit's views at ss 100 C 1.60 V and ff -40 C
1.95 V because the kit has none at 1.62 V or 1.98 V. The SDC derates cell and
net delays by 5 % (0.95 early, 1.05 late). rst_n clears every register
directly, so its input window of 1 to 12 ns after the clock edge is what keeps
the release out of the recovery and removal windows, and the flow adds a delay
cell on rst_n to meet removal at the fast corner. Synthesis gave 180 cells
with 37 flops before the search took three samples a trial and the outputs
were voted. The voted logic routes to 228 cells with 60 flops, 33 of them the
voted copies (flow testbench, commit a32812b).

The testbench now holds 76 cases, and its reset test samples the outputs
240 times. At baselines c0 = 1, 34, 64 and 67, 16 of its cases put one pulse
on a sampling edge of every trial, the same pulses half a clock period off
the edges, a quiet input with the switching point 0.1 step above the
baseline, and the same with seeded noise of 0.50 mV rms at the comparator.
The testbench prints the 12 with pulses or noise as pulsed_cases. In the
fresh-clone CI run of commit 63988b2 no case of the 76 failed: the pulsed
and quiet cases gave exactly the code required, and the noisy cases were
within the one step that they allow. The Icarus upset
test calibrates to code 54 (baseline 34, word 5), flips each of the 33 voted
copies once, 5 ns after a falling clock edge, and checks that the copy is
rewritten at the next rising edge and that code, done and sat are right
after the second.
