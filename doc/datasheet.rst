.. ------------------------------------------------------------------------------
.. datasheet.rst   MASTIC one-channel MCP timing front end
.. ------------------------------------------------------------------------------

=================================================
MASTIC one-channel MCP timing front end datasheet
=================================================

1. Description
==============

MASTIC is a one-channel leading-edge timing front end for a microchannel-plate
anode, in SKY130 on 1.8 V devices. It terminates the 50 ohm anode line,
amplifies the 1 ns pulse by about 5 and fires a continuous-time comparator
whose rising edge is the START or STOP of an on-chip TDC. A 7-bit current DAC
on the comparator's first stage sets the switching point. After every reset a
successive-approximation search finds the code at which the comparator toggles
on the quiet baseline, and four DAC steps per count of a 4-bit threshold word
are added on top.

The path is pseudo-differential. The input stage holds eight common-gate
signal cells and one baseline cell of the same drawing that sees no signal,
and the gain stage amplifies the difference between the two. Supply and
temperature move both sides of the gain path alike. The comparator's own
switching point still moves with supply and process, so the code differs
between corners and holds only near the supply and temperature at which it
was found.

The search decides every trial by the majority of three samples, so an anode
pulse during calibration moves the code by one step at most, and the code,
done and sat are held in three voted copies that clear an upset at the next
clock edge. out stays high while the pulse lies above the threshold, so its
width (the time over threshold) is a second measurement, and a table of delay
against it corrects walk (section 12).

The channel contains six blocks.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - mastic_input
     - Eight common-gate nfet cells with source shunts to vss and poly drain
       loads, and one baseline cell whose output is filtered to vdd. Input
       resistance 50 ohm, gain from the line to cg_sig about +2.
   * - mastic_gain
     - Degenerated nfet pair with poly loads and a cascoded tail. It inverts,
       so gp - gn = G x v(in) with G near -5.
   * - mastic_core
     - Comparator (degenerated lvt pair, pfet mirror loads with a 6.9 kohm
       bridge, pfet gain stage, inverter buffer) with the binary-weighted trim
       DAC on the pair's drains.
   * - mastic_bias
     - Cascoded nfet mirror of iref, and a replica input cell that sets vg.
       Rail switches hold every gate line in sleep.
   * - mastic_pulser
     - Test-pulse injector: current sinks of 16 and 60 units mirrored from
       its own 25 uA reference and switched onto in for about 1 ns by a
       one-shot on the rising edge of tp (section 14).
   * - mastic_cal
     - Calibration search and threshold add, synthesisable SystemVerilog on
       clk, with the clock gate and wake-up wait of standby (section 15).

The figures of this datasheet come from the runs named beside them. Every
block is drawn (section 11), and in every channel run the five analog blocks
are the netlists extracted from their layouts with wiring capacitance. Only the kit's
logic cells are simulated from their schematics. Model figures come from the
behavioural model of section 9.

2. Pins
=======

The channel has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Type
     - Description
   * - in
     - analog in
     - Anode line after the pad. Negative-going pulses, 40 to 200 mV incident
       amplitude. The DC level is set on chip near 0.25 V, so the line is
       AC coupled.
   * - out
     - digital out
     - Comparator edge to the TDC, rail to rail, high while the pulse lies
       above the threshold. It toggles during calibration.
   * - iref
     - analog in
     - 50 uA reference current from vdd into the bias block. The chip's
       reference stops it while sleep is high.
   * - clk
     - digital in
     - 25 MHz calibration clock.
   * - rst_n
     - digital in
     - Active-low reset. Calibration starts when it is released.
   * - word[3:0]
     - digital in
     - Threshold word, about 1 mV at the line per count. Registered after
       reset release, see section 4.
   * - tp
     - digital in
     - Test pulse. Each rising edge injects one pulse shaped like the
       standard anode pulse into in (section 14). Low when unused.
   * - tp_high
     - digital in
     - Test amplitude, 10 mV equivalent incident amplitude when low and
       50 mV when high. Static while tp is low.
   * - sleep
     - digital in
     - Standby. High turns every current of the channel off and holds out,
       done and sat low. Its fall starts a wake-up that ends in a new
       calibration (section 15).
   * - done
     - digital out
     - High when calibration has finished and the code is final.
   * - sat
     - digital out
     - High when the code saturates or the baseline lies outside the trim
       range.
   * - vdd, vss
     - supply
     - 1.8 V nominal, one domain for the analog blocks and the logic.

3. Operating conditions
=======================

The channel is specified and simulated under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Parameter
     - Minimum
     - Maximum
     - Unit
   * - Supply vdd
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -30
     - 70
     - C
   * - Reference current iref
     - 50
     - 50
     - uA
   * - Clock frequency
     - 25
     - 25
     - MHz
   * - Incident pulse amplitude (1 ns at half height, 0.5 ns edges)
     - 40
     - 200
     - mV
   * - Anode coupling capacitor (board part)
     - 10
     - 10
     - nF

The testbenches model the anode as a pulse source of twice the incident
amplitude behind 50 ohm, the 10 nF coupling capacitor, a lossless 50 ohm line
of 1 ns and the 0.5 pF pad. The TDC input is one kit cell
sky130_fd_sc_hd__clkbuf_4 with 50 fF of wire, and out reaches the logic
through a kit buffer.

The four corners of sign-off are given in the following table. Mismatch rows
run 10 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 1.62
     - -30
     - high
   * - slow_hot
     - ss
     - 1.62
     - 70
     - low
   * - fast
     - ff
     - 1.98
     - 70
     - low

A large anode pulse drives in below vss, where the source junctions of the
input cells conduct and clamp it. The channel fires once and recovers within a
few nanoseconds, and the charge left on the coupling capacitor lifts in by
about 1 mV for about a microsecond. The absolute ratings for large pulses are
given in the following table (double-pulse testbench, CI run of commit
99debfb, all five blocks extracted, the injector idle on in).

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Parameter
     - Rating
     - Note
   * - Largest incident pulse simulated (standard shape)
     - 1 V
     - Five times the largest specified amplitude. Larger pulses were not
       simulated and are outside the rating.
   * - Lowest voltage at in during a 1 V pulse
     - -0.72 V
     - Worst of the four corners. The source junctions of the input cells
       are forward biased for about 1 ns.
   * - Recovery of in to within 1 mV after a 1 V pulse
     - 4.8 ns
     - Worst of the four corners, from the pulse's 50 % point at the source.
       The last millivolt decays with the coupling capacitor's 1 us.
   * - Delay shift of a 40 mV pulse 40 ns after a 1 V pulse
     - 0.038 ns
     - Worst of the four corners, against the project's limit of 0.1 ns.

4. Power-up, reset and word timing
==================================

After power-up the anode coupling capacitor charges through the input's
100 ohm with a time constant of 1 us for 10 nF, and until it has settled the
input sits tens of millivolts off its baseline. rst_n must stay low for at
least 9 us after vdd is up, or calibration saturates.

rst_n is asserted asynchronously. Its release passes a two-flop synchroniser
before the search starts, and it must fall between clock edges to stay clear
of the registers' recovery and removal windows. word is registered at the
third rising clock edge after the release and held until the next reset, so
it must be stable from the release until that edge. A word that changes later
takes effect at the next reset, and the code never changes while the channel
is in use. A reset recalibrates the channel, and it is needed after the supply
has moved, because a held code does not follow the comparator's switching
point.

The search tries the seven code bits from the MSB down and then repeats the
trial at its result. Each trial sets its code, waits two cycles for the DAC
and comparator to settle, and samples the synchronised comparator at three
successive rising edges. The majority of the three samples decides the trial,
so one anode pulse whose output covers a sampling edge cannot decide it. The
timing of one calibration is given in the following table, in rising clock
edges after the release of rst_n.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Edge after release
   * - Release seen by the search (two-flop synchroniser)
     - 2
   * - word registered, code of trial 0 set with the MSB
     - 3
   * - Code of trial t set (t = 0 to 7, trial 7 the verify trial)
     - 3 + 6t
   * - Samples of trial t taken by the synchroniser
     - 5 + 6t, 6 + 6t and 7 + 6t
   * - Final code c0 + 4 x word loaded
     - 51
   * - done asserted
     - 52

done rises 51.8 cycles after the release (2.07 us) when the release falls
halfway between clock edges, against the limit of 64 cycles. The calibrating
testbenches take 52 cycles as the deadline of done and start their pulses
50 ns after it, at 2.24 us for a release at 110 ns. out toggles during
calibration, so the TDC must ignore it until done is high.

``make power-up`` ramps vdd and iref from zero in 1 us with the coupling
capacitor empty, holds sleep asserted until 1.01 us and rst_n until 11.51 us,
then calibrates and fires both test pulses. Its last run (main at commit
c46c967), on the five analog blocks extracted from their layouts at tt, gave
0 errors, code 73, done after 51.78 cycles, 6.11 mW and test pulses of 10.38
and 53.61 mV equivalent amplitude (design notes, section 2).

5. Electrical characteristics
=============================

The characteristics below hold over the four corners of section 3, and where
marked over 10 fixed-seed mismatch samples at each corner. Typical is tt.
They come from the CI run of 24 December 2026 on a fresh clone of commit
99debfb, with all five analog blocks extracted, and the limit of each row is
the specification's unless marked as a design figure.

.. list-table::
   :header-rows: 1
   :widths: 40 11 11 11 14 13

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Unit
   * - Supply power, idle after calibration at word 10, with iref
     - 5.19
     - 6.11
     - 7.24
     - at most 8 at typical
     - mW
   * - Delay, source 50 % point to out at vdd/2, 200 mV pulse (includes the
       1 ns line)
     - 1.32
     - 1.36
     - 1.51
     - design figure
     - ns
   * - Time walk, 40 to 200 mV at a 10 mV line threshold
     - 0.237
     - 0.242
     - 0.261
     - at most 1.0
     - ns
   * - Delay shift of the second of two 200 mV pulses 40 ns apart
     - 0.003
     - 0.004
     - 0.005
     - at most 0.3
     - ns
   * - Input return loss, 10 to 500 MHz
     - 21.9
     - 22.6
     - 22.7
     - at least 10
     - dB
   * - Noise at the comparator input, 1 MHz to 2 GHz (section 7)
     - 0.51
     - 0.53
     - 0.54
     - at most 1.5
     - mV rms
   * - Residual offset after calibration at word 0 (mismatch)
     - 0.07
     -
     - 1.67
     - at most 4
     - mV
   * - Clock cycles from reset release to done (mismatch)
     - 51.8
     - 51.8
     - 51.8
     - at most 64
     - cycles
   * - Calibrated code c0 at word 0 (mismatch)
     - 21
     -
     - 50
     - 1 to 67, design figure
     -
   * - Offset before trim, -(c0 - 34) x 1.25 mV (mismatch)
     - -20.0
     -
     - 16.3
     - printed
     - mV
   * - Line threshold per word count
     - 1.00
     - 1.19
     - 1.63
     - 0.6 to 1.7, design figure
     - mV
   * - Trim step at the comparator input, 7 segments
     - 1.13
     - 1.17
     - 1.21
     - 1.0 to 1.5
     - mV
   * - Comparator pulse overdrive at codes 1, 34 and 67
     - 0.16
     - 0.25
     - 0.91
     - at most 2.2, design figure
     - mV
   * - Comparator pulse overdrive at code 100 (CI run of commit 1b9b0c3,
       blocks other than the core from their schematics, no longer run)
     - 16.5
     - 21.1
     - 26.2
     - printed
     - mV
   * - Phase margin of the comparator's feedback inverter, worst of the trip
       and the clamped idle point
     - 73.0
     - 87.3
     - 99.1
     - at least 45
     - deg
   * - out edges into the TDC load, 10 to 90 %, rise and fall
     - 56
     - 78, 57
     - 111
     - under 150, design figure
     - ps
   * - Gain stage's own gain
     - -2.72
     - -2.54
     - -2.31
     - -3.25 to -1.75
     -
   * - Path gain G from in to gp - gn, 1 MHz
     - -7.04
     - -5.53
     - -3.93
     - 5 +- 30 %, design budget
     -

At word 0 the comparator idles at its switching point, where its buffer draws
more current.

The path gain misses its budget of the architecture at slow (-7.04), and the
core and input stage draw more than their current budgets (1.05 and 1.43 mA
at tt against 0.6 and 1.35 mA). These budgets are design targets, not limits
of the specification, and stand in the pending list with their reasons. The
edges and the overdrive come from the comparator's testbench on the core with
the TDC load, the path gain from the model testbench's AC run, and the phase
margin from the loop-gain testbench (design notes, section 1.8).

6. Line threshold against word
==============================

The line threshold is the incident amplitude of a standard pulse that just
fires out. At word w it lies near w counts of 4 s / G above the baseline, so
it scales with the DAC step over the path gain and moves between corners. The
walk testbench measures it with staircases of pulses in 0.5 mV steps, after
calibrations at words 2 and 10, and then uses the word nearest 10 mV, where
it applies standard pulses of 40 to 500 mV and takes the walk from 40 to
200 mV. Its figures at every corner are given in the following table
(CI run of commit 99debfb).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Line threshold at word 2 (mV)
     - 2.25
     - 2.25
     - 3.25
     - 2.75
   * - Line threshold at word 10 (mV)
     - 11.75
     - 10.25
     - 16.25
     - 13.25
   * - Line threshold per count (mV)
     - 1.19
     - 1.00
     - 1.63
     - 1.31
   * - Word nearest 10 mV
     - 8
     - 10
     - 6
     - 7
   * - Line threshold at that word (mV)
     - 9.75
     - 10.25
     - 10.25
     - 9.75

Word 15 therefore reaches at least 15 mV at every corner. The threshold
against every word and every code at each corner comes from the model and is
kept in the model records. The model's threshold per count, from words 2 and
10, lies 0.9 to 9.4 % above the transistors' figures of the table above
(1.75 mV at slow_hot against 1.63 mV). The threshold against code from the
model is plotted below (``make records`` committed in 99debfb, all five blocks
extracted).

.. image:: model_threshold.png
   :width: 70 %

7. Noise
========

Noise is an estimate from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in transient. The path's figure is the
noise at the comparator input v(gp, gn), integrated from 1 MHz to 2 GHz with
the anode line and source in place and the channel at its operating point. It
holds the input and gain stages' noise. The comparator's own input-referred
noise is the noise of the core's first stage output (trimp - trimn) from
1 MHz to 2 GHz, divided by the first stage's low-frequency gain, with the
inputs driven from sources of no resistance at code 34. It holds the pair,
loads, degeneration, bridge and trim DAC; the DAC's cells gave 42 % of it at
tt with the earlier 13 kohm bridge (CI run of commit 63988b2). The two
figures are given side by side in the following table (CI run of commit
99debfb, all five blocks extracted). Their sum in quadrature is
only a guide, because the first stage's own pole limits the core's band.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Path noise at the comparator input, v(gp, gn) (mV rms)
     - 0.53
     - 0.51
     - 0.52
     - 0.54
   * - Comparator core's own input-referred noise (mV rms)
     - 0.247
     - 0.216
     - 0.268
     - 0.269
   * - First stage's low-frequency gain, used to refer it
     - -3.86
     - -3.99
     - -3.59
     - -3.45

The specification's limit of 1.5 mV applies to the path's figure. The input
return loss against frequency is plotted below (extracted input stage with
the injector, ``make records`` committed in 99debfb).

.. image:: return_loss.png
   :width: 70 %

8. Calibration
==============

The switching point S is the differential voltage gp - gn at which out rises.
At code c it is S(c) = (c - 34) x s + V, where s is the DAC step and V the
channel's offset referred to the comparator input. After reset the search
tests the code bits from the MSB down and keeps a bit when the quiet
comparator reads high with it set. A verify trial at the result tells code 0
from code 1, so the calibrated code c0 is the lowest code at which the quiet
comparator stays low, and the threshold at word 0 lies between 0 and one step
above the baseline.

The output code is c0 + 4 x word. The outputs after calibration are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - code
     - sat
   * - 1 <= c0 and c0 + 4 x word <= 127
     - c0 + 4 x word
     - low
   * - c0 + 4 x word > 127
     - 127
     - high
   * - c0 = 0 (the comparator stays low even at code 0)
     - 4 x word
     - high
   * - No code keeps the comparator low
     - 127
     - high

c0 must lie from 1 to 67 so that word 15 (60 codes) still fits, which sets
the capture window to -33 s < V <= 34 s.

The search decides each trial by the majority of three samples, so one anode
pulse during calibration can spoil at most one sample a trial. A pulse also
moves in through the coupling capacitor (about 0.2 mV for a microsecond after
a 200 mV pulse), a true shift of the input that the search follows. The
pulsed calibration testbench therefore calibrates four times at word 0 at
every corner: quiet, with one 200 mV pulse a trial whose output covers one of
its sampling edges (out is checked high over each), with the same pulses half
a clock period off the edges, and with seeded noise at the anode sized for
about 0.5 mV rms at the comparator at tt. The code error is the larger of the
difference between the two pulsed codes and the difference between the noisy
and the quiet code, with a calibration that ends with sat counted as code
127. Its figures are given in the following table (CI run of commit 99debfb,
all five blocks extracted, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Code, quiet
     - 33
     - 27
     - 28
     - 40
   * - Code, pulses on the sampling edges
     - 29
     - 23
     - 26
     - 37
   * - Code, the same pulses off the edges
     - 29
     - 23
     - 26
     - 37
   * - Code, anode noise
     - 33
     - 27
     - 28
     - 40
   * - Noise at the comparator input in the noise windows (mV rms)
     - 0.45
     - 0.54
     - 0.34
     - 0.37
   * - Code error (steps), at most 1
     - 0
     - 0
     - 0
     - 0

No calibration of this testbench ended with sat. The pulsed codes lie 2 to 4
steps below the quiet code. Each pulse leaves about 0.2 mV at in, the eight
pulses add up within the coupling capacitor's 1 us, and the path gain of 4 to
7 carries that true shift to the comparator as several 1.2 mV steps. Both
pulsed cases share it, and their codes agree at every corner.

9. Behavioural model
====================

The behavioural model mastic_channel is written in Verilog-A, compiled by
OpenVAF, and has the pins of the analog top, so it stands in for the channel
in any testbench. It is event-free. Its equations are given below, with u(k)
the code pin voltages over vdd, so that the code enters as a continuous
weighted sum.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Equation
   * - Line termination
     - i(in) = v(in) / r_in, with r_in = 50 ohm
   * - Front end, two poles
     - tau_front x d(f1)/dt + f1 = G x v(in), and tau_front2 x d(f2)/dt + f2 = f1
   * - Switching point
     - S = (sum of 2^k u(k) - 34) x step + offset
   * - First stage
     - tau_first x d(y1)/dt + y1 = tanh((f2 - S) / linear_range)
   * - Second stage
     - tau_second x d(y2)/dt + y2 = tanh(stage_gain x y1)
   * - Edge and fixed delay
     - four equal poles of delay / 3.672 on (1 + tanh(edge_gain x y2)) / 2
   * - Output
     - out driven to vdd times the last pole through 100 ohm

A static overdrive term would only move the DC trip, which the model's own
search then cancels, so the comparator is a finite gain with poles. The model
testbench fits the parameters at each corner to the transistors, as set out
in the design notes (section 4), and then runs the model and the transistor
channel at the word nearest a 10 mV line threshold with 40, 100 and 200 mV
pulses. Walk is referred to 100 mV, and the walk error is the larger model
error at 40 and 200 mV. The delay errors are printed and not judged.

The agreement of the model with the transistors is given in the following
table (CI run of commit 99debfb, all five blocks extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - Walk error at 40 mV (ns)
     - 0.0027
     - 0.0077
     - 0.0043
     - 0.0039
   * - Walk error at 200 mV (ns)
     - 0.0116
     - 0.0105
     - 0.0131
     - 0.0102
   * - Delay error at 100 mV, printed only (ns)
     - -0.011
     - -0.034
     - -0.005
     - -0.008
   * - Word and line threshold, transistors (mV)
     - 8, 9.75
     - 10, 10.25
     - 6, 10.25
     - 7, 9.75
   * - Word and line threshold, model (mV)
     - 8, 10.25
     - 9, 10.25
     - 6, 10.75
     - 7, 9.25

The specification's limit is 0.25 ns, and the project holds the walk error
to 0.05 ns at every corner. The fitted parameters are listed in the design
notes (section 4), from the channel with all four blocks extracted before the
injector and the 6.9 kohm bridge; the model testbench refits them in every
run.

The walk against amplitude from 30 to 500 mV and the line threshold against
every code, from the model at each corner, are recorded by ``make records``
in the model records, which also hold the plot data. The walk from the model
with the transistor points is plotted below (``make records``).

.. image:: model_walk.png
   :width: 70 %

10. Calibration logic
=====================

mastic_cal is synthesisable SystemVerilog. For ngspice d_cosim it is wrapped
by mastic_cal_cosim, which packs the inputs {clk, rst_n, sleep, comp,
word[3:0]} and the outputs {code[6:0], done, sat} into one vector each. The code bits reach
the DAC through dac_bridges into the DAC's own switch inverters, and out
reaches the logic through a kit buffer and an adc_bridge, each bridge with
100 ps of delay.

After done the code, done and sat are held for as long as the channel runs,
so every flop whose upset could then change them is held three times. At
every clock all three copies of a bit are rewritten from the bitwise majority
of the three, and the outputs are taken from that majority, so one upset is
outvoted at once and gone at the next edge. The voted bits are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Bits
     - Reason
   * - state
     - 3
     - FINISHED keeps every other register from reaching the outputs, and an
       upset into IDLE, SEARCH, VERIFY or ASLEEP would rewrite code, done or
       sat.
   * - code
     - 7
     - Trim of the DAC, fed after done by itself alone.
   * - done
     - 1
     - Output.
   * - sat
     - 1
     - Output.

The other 38 flops (the reset and comparator synchronisers, the trial phase
and sample count, the search bounds, the registered word and the wake
counter) are read only before FINISHED, so an upset of one of them after done
reaches no output. An upset of the sleep synchroniser or of the sleep filter
lasts one cycle, which the filter ignores. The copies carry the keep
attribute on their process, because synthesis merges flops with identical
inputs, and the flow counts them in the routed netlist.

In sleep the kit's clock-gate cell stops the clock of every flop but the two
of the sleep synchroniser, and a sleep request overrides every state, clears
code, done and sat and loads the wake counter (section 15). The logic
testbench adds sleep during the search, sleep after done, sleep with reset,
sleep and reset during the wake wait, and one-cycle glitches of sleep during
the search and after done, each of which must leave the outputs as the
datasheet gives them.

The logic has its own testbench around the behavioural model, an Icarus
reset test, an Icarus upset test and the stock flow, whose results are given
in the following table (CI run of commit 99debfb).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Result
     - Limit
   * - Logic testbench cases through d_cosim around the model
     - 83, 7 of them in sleep
     -
   * - Failing cases
     - 0
     - 0
   * - Latest done after the release (cycles)
     - 51.785
     - 52 deadline, 64 limit
   * - Done after the fall of sleep, wake wait included (cycles)
     - 301.785
     - printed
   * - Unknown outputs after reset, Icarus reset test (920 samples)
     - 0
     - 0
   * - Voted copies flipped one at a time after done, Icarus upset test
     - 36
     - exactly 36
   * - Outputs wrong at the second edge after a flip
     - 0
     - 0
   * - Flipped copies not rewritten at the next edge
     - 0
     - 0
   * - Worst setup slack, slow and fast library corners, 5 % derate (ns)
     - 26.64
     - at least 0
   * - Worst hold slack, slow and fast library corners, 5 % derate (ns)
     - 0.159
     - at least 0
   * - Routing violations after the stock flow
     - 0
     - 0
   * - Cells of the routed netlist, flops, voted copies
     - 324, 74, 36
     - at least 36 copies
   * - Clock gates, flops on the free clock
     - 1, 2
     -
   * - Logic supply current in sleep, clock gated, flow power report (uA)
     - 1.52
     - at most 2
   * - Logic supply current awake with every flop clocked, same report (uA)
     - 84.8
     - printed

The testbench covers baselines across the capture window and beyond it, words
0 to 15, saturation at both ends, the word changed after clock edges 1 to 4
(only the changes after edges 1 and 2 may count), and reset asserted during
the search, the verify trial and after done. Its pulsed cases, at baselines
c0 = 1, 34, 64 and 67 and word 0, are given in the following table. The model
has no coupling capacitor, so a pulse moves nothing but the samples that it
covers. Each pulse is -100 mV at in (580 mV at the comparator) for 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - Input
     - Result required
   * - Pulses on the edges
     - One pulse a trial, centred on one sampling edge, the sample rotating
       over the three (trial t on sample t mod 3)
     - exactly the quiet code
   * - Pulses off the edges
     - The same pulses 20 ns later, half a period off every sampling edge
     - exactly the quiet code
   * - Quiet near a trip
     - No pulse, the switching point of code c0 0.1 step above the baseline
     - exactly c0
   * - Noise near a trip
     - As the quiet case, with seeded Gaussian noise at in (a PWL of 1 ns
       segments from a fixed-seed generator), 0.50 mV rms at the comparator
     - within one step of c0

The flow times the kit's views at ss 100 C 1.60 V and ff -40 C 1.95 V,
because the kit has no view at 1.62 V or 1.98 V. A comparator synchroniser
cut to one flop is not seen by the testbench, because the model and d_cosim
have no metastability.

11. Layout
==========

Every block is drawn by its own klayout.db script on shared device and via
primitives, and extracted with its wiring capacitance for every channel run.
Their sizes and matching are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Block
     - Size (um)
     - Matching
   * - mastic_input
     - 217.6 x 107.3
     - Eight signal cells and the baseline cell in one row of identical cells
       in one orientation, the baseline cell in the middle and a dummy cell
       at each end. Shunts and loads are units of one resistor drawing with
       dummies between them, the baseline filter is 16 MIM units of 25 um,
       and every cell reaches cg_sig through a binary tree of equal lengths.
       The input trunk is 2 um of met3.
   * - mastic_gain
     - 344.3 x 41.4
     - Pair in common centroid (ABBA over BAAB) with dummy fingers. The
       degeneration and loads are 52 identical units in one row mirrored
       about its centre, with dummies at both ends. The cascoded tail is 28
       unit fingers.
   * - mastic_core
     - 71.0 x 91.1
     - 200 identical DAC unit cells with every bit symmetric about the
       centre, inside a ring of dummies. Pair in common centroid in two rows,
       the load pair interdigitated and the degeneration resistors side by
       side between dummies.
   * - mastic_bias
     - 211.8 x 110.6
     - Each mirror's fingers interdigitated with the reference fingers in one
       strip, dummies at the ends, and the MIM and MOS capacitors beside the
       mirror. The injector's reference finger stands in the same strip.
   * - mastic_pulser
     - 116.6 x 67.2
     - Every sink finger is a copy of the reference finger (2 x 0.25 um) in
       one orientation. The reference sits between the two halves of the low
       sink behind a dummy, the high sink fills two strips of the same finger
       below, and each strip ends in dummies. The switches stand in one row
       beside the in track, which rises to a track of its own so that no
       other net crosses it.

The five blocks cover 75353 um2. The picture below shows them side by side at
one scale (input stage, gain stage, core, bias block, injector), made from
the drawn GDS by ``make picture``.

.. image:: mastic_layout.png
   :width: 100 %

Every block passes DRC in the kit's KLayout deck and in Magic's full rules,
and its extracted netlist matches the schematic in Netgen, each in its own
sign-off configuration (CI run of commit 99debfb). Extraction is of
capacitance only. No antenna or density check is run on the blocks.

12. Time over threshold
=======================

out stays high while the pulse at the comparator lies above the switching
point, so the width of out is the time over threshold (ToT), and a TDC that
times both edges of out reads it. ToT rises with amplitude, so a table of
delay against ToT removes most of the walk of the standard pulse. One table is
fitted at tt on the standard pulse at the word nearest a 10 mV line threshold
and read piecewise linearly in ToT between its eight points. Below the first
point the first segment is extended, and above the last point the last delay
is held, because the delay has all but stopped falling at 500 mV. At tt the
table reads its own pulses exactly, so ToT is characterised and not judged.
The table is made by ``make tot-table`` from the walk testbench at tt, and the
walk testbench applies it at every corner.

The table holds for the standard pulse on a quiet baseline. The shapes that
the walk testbench applies are given in the following table. The wide, narrow
and MCP-shaped pulses run in a calibration of their own at the walk word, 40 ns
apart, because every pulse moves the baseline through the coupling capacitor
for about a microsecond and a 40 mV pulse's ToT is far more sensitive to that
than its delay.

.. list-table::
   :header-rows: 1

   * - Shape
     - Rise (ns)
     - Top (ns)
     - Fall (ns)
     - Amplitudes (mV)
   * - Standard (the table's own)
     - 0.5 linear
     - 0.5
     - 0.5 linear
     - 40, 50, 70, 100, 140, 200, 350, 500
   * - Wide
     - 0.55 linear
     - 0.55
     - 0.55 linear
     - 40, 200, 500
   * - Narrow
     - 0.45 linear
     - 0.45
     - 0.45 linear
     - 40, 200, 500
   * - MCP
     - 0.3 linear
     - none
     - exponential, 1.5 ns time constant, cut at 15 ns
     - 40, 200, 500

The points of the table, ToT and delay of the standard pulse at tt and word 8,
are given in the following table (``make tot-table`` of commit fa34296, all
five blocks extracted). The delay runs from the 50 % point of the pulse's
leading edge at the source to out at vdd/2.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - ToT (ns)
     - Delay (ns)
   * - 40
     - 2.103
     - 1.594
   * - 50
     - 2.272
     - 1.545
   * - 70
     - 2.481
     - 1.477
   * - 100
     - 2.647
     - 1.427
   * - 140
     - 2.799
     - 1.386
   * - 200
     - 2.928
     - 1.352
   * - 350
     - 3.069
     - 1.322
   * - 500
     - 3.110
     - 1.317

ToT grows by 1.01 ns from 40 to 500 mV while the delay falls by 0.28 ns, but
ToT grows by only 42 ps from 350 to 500 mV. The plot below shows the delay against ToT
with the table and the other shapes at tt (``make tot-table``, same run).

.. image:: tot_curve.png
   :width: 70 %

The walk that the tt table leaves from 40 to 500 mV is given in the following
table for each shape and corner (CI run of commit 99debfb, stretch rows that
gate nothing). The spread is taken within each shape.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - slow
     - slow_hot
     - fast
   * - Walk without correction, 40 to 200 mV (walk row)
     - 0.242
     - 0.237
     - 0.261
     - 0.240
   * - Standard pulse after the table (tot_walk)
     - 0.000
     - 0.036
     - 0.052
     - 0.007
   * - Pulse 10 % wider (tot_wide)
     - 0.052
     - 0.084
     - 0.080
     - 0.024
   * - Pulse 10 % narrower (tot_narrow)
     - 0.028
     - 0.048
     - 0.053
     - 0.022
   * - MCP-shaped pulse (tot_mcp)
     - 0.180
     - 0.170
     - 0.212
     - 0.192
   * - Word at the walk
     - 8
     - 10
     - 6
     - 7

At slow and slow_hot ToT at 200 mV and above is 0.21 to 0.26 ns longer than at
tt, so it lies beyond the table's last point and the held delay applies. Every
corner also has its own constant offset after the tt table, which the spread
leaves out and a timing system removes by its own calibration. The MCP-shaped
pulse has a ToT of 3.5 to 7.2 ns at tt, beyond every standard pulse, so the
table reads each one as a 500 mV pulse and corrects none of its walk: a table
for MCP pulses must be fitted on MCP pulses.

The error per percent of pulse width is the corrected delay of the wide pulse
less that of the narrow pulse at the same amplitude, divided by 20 %. The
walk testbench prints it from the pulses that it runs, and it is given in the
following table in ps per % (CI run of commit 99debfb). The delay is referred to the 50 % point
of each pulse's own leading edge, which moves by 2.5 ps per % of width.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - tt
     - slow
     - slow_hot
     - fast
   * - 40
     - 3.3
     - 3.9
     - 3.6
     - 3.3
   * - 200
     - 1.5
     - -1.1
     - -0.5
     - 2.0
   * - 500
     - -0.7
     - -2.7
     - -2.6
     - 1.0

A pulse 10 % wider than the standard one therefore reads about 33 ps late at
40 mV at tt. At 200 and 500 mV the error is at most 2.7 ps per %, of either
sign.

The model testbench prints the model's ToT beside the transistors' at 40 and
200 mV and judges neither. Its comparator is fitted to the rising edge alone,
so its ToT misses the transistors' by up to 0.32 ns, shorter in every case but
tt at 200 mV, as given in the following table (CI run of commit 99debfb,
transistors with all five blocks extracted).

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - slow
     - slow_hot
     - fast
   * - ToT at 40 mV, transistors
     - 2.10
     - 2.22
     - 2.07
     - 1.96
   * - ToT at 40 mV, model
     - 1.93
     - 2.08
     - 1.86
     - 1.72
   * - ToT at 200 mV, transistors
     - 2.94
     - 3.18
     - 3.15
     - 2.79
   * - ToT at 200 mV, model
     - 3.01
     - 2.94
     - 2.83
     - 2.47

13. Pulse rate
==============

Pulses at a steady rate lift in through the anode coupling capacitor by the
pulses' mean incident voltage, 200 mV x 1 ns x rate at steady state (2 mV at
10 MHz), which builds up and decays with the capacitor's time constant of
1 us. This is a shift of the input itself and not an error of the channel. A
40 mV pulse then fires late by about 22.6 ps for each millivolt of that rise.

``make rate`` applies a train of 200 mV pulses for 2 us at 1, 5 and 20 MHz,
each in its own run at tt and word 10, and compares 40 mV pulses during and
after the train with an isolated 40 mV pulse before it. The results are given
in the following table (``make rate`` of commit d251480, all four blocks
extracted). Times run from the train's first pulse, and the train ends at
2 us. The estimate of in's rise sums, for every earlier pulse of amplitude A,
a step of A x 1 ns / 1 us decaying with 1 us.

.. list-table::
   :header-rows: 1

   * - Rate
     - Time (us)
     - Delay shift (ps)
     - Rise of in (mV)
     - Estimate (mV)
   * - 1 MHz
     - 1.52
     - 4.6
     - 0.208
     - 0.192
   * - 1 MHz
     - 3.04
     - 2.0
     - 0.093
     - 0.090
   * - 5 MHz
     - 1.52
     - 21.2
     - 0.897
     - 0.811
   * - 5 MHz
     - 3.04
     - 8.0
     - 0.351
     - 0.331
   * - 20 MHz
     - 0.48
     - 41.3
     - 1.819
     - 1.608
   * - 20 MHz
     - 1.48
     - 78.2
     - 3.500
     - 3.125
   * - 20 MHz
     - 2.12
     - 76.0
     - 3.354
     - 3.033
   * - 20 MHz
     - 3.04
     - 31.3
     - 1.341
     - 1.248

The rise of in lies 3 to 13 % above the coupling estimate at every point, and
the shift divided by the rise stays between 21.3 and 23.7 ps per mV at every
rate, during and after the trains, so the coupling capacitor accounts for the
whole shift. Note that a slow rise of in costs about three times more delay
than the same loss of pulse amplitude (7.65 ps per mV near 40 mV), so the
amplitude slope must not be used to estimate this shift. The full set of
probes is in the design notes, and the plot below shows the shift against
time with the coupling estimate scaled by 22.6 ps per mV (``make rate``, same
run).

.. image:: rate_shift.png
   :width: 70 %

14. Test pulse
==============

Each rising edge of tp makes the test-pulse injector mastic_pulser draw one
current pulse from in, shaped like the standard anode pulse: 16 units of its
own 25 uA reference (0.4 mA) with tp_high low, and 60 units more (1.9 mA in
all) with it high. The reference is a finger of the bias block on its own
port, off in sleep, and the injector mirrors it onto its own gate line with
3 pF of decoupling, so the channel's tails do not see the pulse. A one-shot
starved from that gate line switches the sinks onto in through two series
nfets for about 1.3 ns (low) and 1.05 ns (high) at tt, so the width follows
the bias. tp_high must be static while tp is low, and tp must stay high for
at least the pulse's width.

The current divides between the channel's 50 ohm input and the 50 ohm line.
The equivalent incident amplitude of a test pulse is the amplitude of a
standard anode pulse that gives the same peak of gp - gn at the same corner,
which by Norton holds whatever the channel's input impedance. The block's
own figures, the peak into 25 ohm with the 0.5 pF pad at in's DC level, are
given in the following table (signoff run of the injector's configuration in
the CI run of commit 99debfb, extracted block).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
   * - Low pulse into 25 ohm with the pad (mV)
     - 8.5 to 11.5
     - 10.18
     - 10.87
     - 9.08
     - 9.83
   * - High pulse into 25 ohm with the pad (mV)
     - 42.5 to 57.5
     - 52.65
     - 51.27
     - 46.05
     - 52.69
   * - Capacitance added at in, idle (pF)
     - at most 0.1
     - 0.088
     - 0.093
     - 0.097
     - 0.081
   * - Current of switches, sinks and drivers, idle (uA)
     - at most 1
     - 0.002
     - 0.00002
     - 0.002
     - 0.37
   * - Current drawn from in, idle (uA)
     - at most 0.1
     - 0.00002
     - 0.00001
     - 0.00007
     - 0.0003
   * - Move of in on an edge of tp, switches open (mV)
     - at most 1
     - 0.035
     - 0.026
     - 0.029
     - 0.045

The reference branch draws its 25 uA from the channel's supply at all times
outside sleep, and counts in the channel's power. Over 10 mismatch samples at
tt the low pulse into 25 ohm spans 9.38 to 10.91 mV, a sigma of
4.4 % of its mean against the project's aim of 3 %, which is missed
(stretch row, printed). The sink's mirror pair is the larger part, and larger
units were tried and dropped (design notes, section 1.13). The injector covers
7840 (116.6 x 67.2 um) um2.

In the channel the function testbench calibrates at word 10, fires both test
pulses after its standard pulses and reads their equivalent amplitudes from
the peak of gp - gn against its standard pulses of 3 to 200 mV. The results
are given in the following table (CI run of commit 99debfb, all five blocks
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
   * - Low test pulse, equivalent amplitude (mV)
     - 8.5 to 11.5
     - 10.38
     - 9.83
     - 9.34
     - 10.68
   * - High test pulse, equivalent amplitude (mV)
     - 42.5 to 57.5
     - 53.61
     - 49.93
     - 44.25
     - 53.96

The high test pulse gives one clean edge at word 10 at every corner; the
function testbench counts any other edge as an error, and its errors are 0.

The testbenches' anode source is matched, so the half of an injected pulse
that enters the line is absorbed there. A real anode reflects. The wave sent
into the line has about the test pulse's equivalent amplitude, and it
returns after the line's round trip: with the same sign from an open end,
where it fires the channel a second time (the high pulse always, the low one
near its threshold), and inverted from a shorted end, where it drives in
upward and fires nothing. The TDC should therefore ignore edges for one
round trip after a test pulse. This follows from the line's reflection and
was not simulated.

The low test pulse lies inside the range of the threshold word at every
corner (word 15 reaches at least 15 mV, section 6), so a word scan in flight
measures the line threshold per count. At each word from 0 upward the logic is
reset so that it calibrates, and a fixed number of low test pulses is fired
and their edges counted. The threshold per count is the pulse's equivalent
amplitude at that corner (table above) over the word at which half of the
pulses still fire; at tt the pulse of 10.38 mV lies between the thresholds
of words 8 and 9. The scan itself was not simulated; the words follow from
the line thresholds of section 6.

15. Standby
===========

sleep high turns every current of the channel off. The chip's reference
stops iref (the testbenches gate their iref source with sleep), the bias
block's rail switches hold vg, vbn, vbnc, vbd and vbdc at a rail so that no
node floats, and the core opens its feedback resistor and clamp and pulls
drive low, so that out falls through its own chain. The logic holds done and
sat low and stops its clock behind the kit's clock-gate cell, leaving the
two flops of the sleep synchroniser on the free clock.

The standby testbench enters sleep at 20 ns, averages every supply current of
the analog channel in sleep and applies anode pulses of 40 mV, 200 mV and 1 V
while asleep. The logic's figure comes from the flow's power report with the
clock gated. The results are given in the following table (CI run of commit
99debfb, all five blocks extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
   * - Analog channel's supply current in sleep (uA)
     - at most 8 at tt, printed elsewhere
     - 0.818
     - 0.548
     - 0.823
     - 3.09
   * - Edges on out in sleep, pulses on the line
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Logic's supply current in sleep, flow power report (uA)
     - at most 2
     - 1.52
     -
     -
     -

The fall of sleep starts the wake-up. It passes the two-flop synchroniser,
opens the clock gate and starts a down-counter of 250 cycles (10 us at
25 MHz), ten time constants of the anode coupling capacitor and of the
replica gate filter. When the counter reaches zero and rst_n is high, the
search starts and done rises about 52 cycles later. A one-cycle pulse of the
synchronised sleep is ignored. rst_n clears only the search, so a reset
during the wait lets the wait run on, and a plain reset outside sleep still
calibrates in 52 cycles. The counter has no reset of its own: sleep must be
held high with rst_n low at power-up, so that the counter is loaded (section
4).

The wake-up testbench runs at tt only, because 15 us of the whole channel
takes about ten minutes on one thread. It calibrates, sleeps for 2 us, wakes
and calibrates again on a quiet line. Its results are given in the following
table (CI run of commit 99debfb, all five blocks extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Wake-up time, fall of sleep to done (us)
     - at most 15
     - 12.06
   * - Code after the wake-up against the first calibration's code (steps)
     - at most 1
     - 0
   * - Samples of done high in sleep
     - 0
     - 0
