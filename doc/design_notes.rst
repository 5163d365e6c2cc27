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
   * - The comparator needs 24 to 30 mV of overdrive to fire on a 1 ns pulse
       at code 100, and 3.3 mV at code 34 at slow. Not fixed yet.
     - Far below its trip, trimp is pinned about 0.53 V above its balance
       point with the mirror load in triode, and drive sits at 0 V. Only gm
       times the instantaneous overdrive pulls them back. The second-stage
       pfet runs at about 0.35 V overdrive, so its gain is near 8.
     - A wider second stage, narrower loads, a resistor or a clamp between
       the trim nodes did not help. The swing of the first two stages must be
       bounded, which changes the comparator's structure. The case stands in
       the pending list. The walk bench measures the line threshold, so walk
       is still judged at 10 mV.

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
of section 1.1 the run of the same day gave the results below.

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
