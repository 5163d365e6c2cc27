# MASTIC

MASTIC is a one-channel leading-edge timing front end for a microchannel-plate
anode, in SKY130 on 1.8 V devices. It terminates the 50 ohm anode line,
amplifies the 1 ns current pulse by about 5 and fires a continuous-time
comparator whose rising edge is the START or STOP of an on-chip TDC. After
every reset a successive-approximation search, written in SystemVerilog,
finds the trim code at which the comparator toggles on the quiet baseline and
adds four DAC steps per count of a 4-bit threshold word.

## 1 Design

The path is pseudo-differential. The input stage holds eight common-gate
signal cells and one baseline cell of the same drawing that sees no signal.
The gain stage amplifies the difference between the two, so supply and
temperature move both sides of the gain path alike. This replica baseline cell
is the technique that sets the design apart. The comparator's own switching
point still moves with supply and process, so the code differs between corners
and holds only near the supply and temperature at which it was found.

```
 anode line 50R    pad 0.5 pF
 ──────────────────┬──────► in ┌──────────────┐ cg_sig ┌────────────┐ gp ┌──────────────┐ out ┌──────────┐
                   │            │ mastic_input ├───────►│ mastic_gain├───►│ mastic_core  ├────►│ TDC load │
                   │            │ 8 CG cells + │ cg_ref │ degenerated│ gn │  comparator  │     └──────────┘
                   │            │ baseline cell├───────►│ diff pair  ├───►│  + trim DAC  │──┐
                   │            └──────▲───────┘        └─────▲──────┘    └──▲─────▲─────┘  │ comp
     ┌─────────────┴┐                  │vg                    │vbn, vbnc     │vbn  │code[6:0]
     │ mastic_pulser│◄── tp, tp_high   │                      │              │     │        │
     └──────▲───────┘    ┌─────────────┴┐                     │              │ ┌───┴───────┐│
            │ itp        │ mastic_bias  ├─────────────────────┴──────────────┘ │ mastic_cal│◄┘
            └────────────┤              │  vbd, vbdc to the DAC                │ SAR + add ├──► done, sat
      iref 50 uA ───────►└──────▲───────┘     clk 25 MHz, rst_n, word[3:0] ───►│ wake wait │
                                │                                              └─────▲─────┘
                                └──────────── sleep, also to mastic_core ────────────┘
```

The pins of the channel are given in the following table.

| Pin | Direction | Description |
|---|---|---|
| in | analog in | Anode line after the pad, negative-going pulses, DC level set on chip near 0.25 V |
| out | digital out | Comparator edge to the TDC, high while the pulse lies above the threshold |
| iref | analog in | 50 uA from vdd into the bias block, stopped by the chip's reference in sleep |
| clk | digital in | 25 MHz calibration clock |
| rst_n | digital in | Active-low reset. Calibration starts at its release |
| word[3:0] | digital in | Threshold word, about 1 mV at the line a count |
| tp | digital in | Test pulse. Each rising edge injects one pulse shaped like the standard anode pulse into in. Low when unused |
| tp_high | digital in | Test amplitude, 10 mV equivalent incident amplitude when low and 50 mV when high. Static while tp is low |
| sleep | digital in | Standby. High turns every analog current off and holds out, done and sat low. Its fall starts a wake-up that ends in a new calibration |
| done | digital out | High once calibration has finished and the code is final |
| sat | digital out | High when the code saturates |
| vdd, vss | supply | 1.8 V, one domain for the analog blocks and the logic |

The signs are fixed so that gp - gn = -5 x v(in). A negative anode pulse
raises the input cells' current, cg_sig falls by about twice the pulse, and
the inverting gain stage drives gp - gn positive. out rises when gp - gn
exceeds the switching point S(c) = (c - 34) x s + V at trim code c, with the
step s near 1.25 mV at the comparator input.

The comparator's swing is bounded so that it fires within a millivolt of its
DC switching point even when the baseline sits far below it. A 6.9 kohm bridge
between the pair's drains holds the first stage's gain near 4, and the first
inverter of the buffer carries an 80 kohm feedback resistor and a clamp diode
that keep its input near its own threshold. That resistor is the only local
feedback in the path, and its loop is judged by a loop-gain testbench (phase
margin at least 45 degrees at the trip and at the clamped idle point). The
bias is a cascoded mirror of the bench's iref with no self-biased loop, so no
start-up row applies.

rst_n is released between clock edges, and word is registered at the third
rising clock edge after the release. word must be stable from the release
until that edge, and a new word takes effect at the next reset.

The search tries every code three times, at rising clock edges 40 ns apart,
and keeps the majority, so one anode pulse during calibration spoils at most
one sample of a trial. A trial takes six cycles, and done rises 51.8 cycles
after the release. The channel harness defines cycle 52 as the deadline of
done, once, and every calibrating testbench places its pulses after it.
After done the code, done, sat and the search state are held in three
copies that are rewritten from their majority at every clock, so one upset
is gone at the next edge. The copies carry the keep attribute, because
synthesis merges identical flops, and the flow counts them in the routed
netlist.

For checks in flight, each rising edge of tp makes the test-pulse injector
mastic_pulser sink a pulse shaped like the standard anode pulse from in: 16
units of its own 25 uA reference with tp_high low and 60 more with it high,
10 and 50 mV of equivalent incident amplitude. A step through a capacitor
could not carry the 2 pC of the high pulse within the capacitance that in can
take, so the injector is a mirrored sink behind series switches, and idle it
adds under 0.1 pF at in. sleep high turns every current of the channel off:
the bias block holds its gate lines at a rail, the core opens its feedback
resistor and clamp and pulls drive low, and the logic stops its clock behind
the kit's clock gate. The fall of sleep starts a wait of 250 cycles for the
coupling capacitor and the replica filter, then a new calibration. The
channel is powered up with sleep and rst_n both asserted.

out stays high while the pulse lies above the threshold, and its width, the
time over threshold (ToT), is a second measurement for the TDC. One table of
delay against ToT, fitted at tt on the standard pulse and generated by
`make tot-table` into mastic/tot_table.csv, corrects walk. It is applied at
every corner and to other pulse shapes, and printed there, not judged.

Every leaf block is drawn by its own klayout.db script in layout/, on the
device and via primitives of layout/devices.py, and every channel testbench
simulates the five blocks as extracted from their layouts. The matching that
each block is drawn with is given below.

| Block | Script | Matching |
|---|---|---|
| mastic_input | layout/mastic_input.py | Eight signal cells and the baseline cell in one row of identical cells in one orientation, the baseline cell in the middle and a dummy cell at each end. Shunts and loads are units of one resistor drawing with dummies between them. The baseline filter is 16 MIM units, and every cell reaches cg_sig through a binary tree of equal lengths. |
| mastic_gain | layout/mastic_gain.py | Pair in common centroid (ABBA over BAAB) with dummy fingers. Degeneration and loads are 52 identical units in one row mirrored about its centre, with dummies at both ends. The cascoded tail is 28 unit fingers. |
| mastic_core | layout/mastic_core.py | 200 identical DAC unit cells with every bit symmetric about the centre inside a ring of dummies. Pair in common centroid in two rows, the load pair interdigitated and the degeneration resistors side by side between dummies. |
| mastic_bias | layout/mastic_bias.py | Each mirror's fingers interdigitated with the reference fingers in one strip, dummies at the ends, and the MIM and MOS capacitors beside the mirror. |
| mastic_pulser | layout/mastic_pulser.py | Every sink finger is a copy of the reference finger (2 x 0.25 um) in one orientation. The reference sits between the two halves of the low sink behind a dummy, the high sink fills two strips of the same finger below, and each strip ends in dummies. The switches stand in one row beside the in track, which rises to a track of its own so that no other net crosses it. |

The picture doc/mastic_layout.png shows the five blocks side by side at one
scale. It is made by `make picture` from the drawn GDS.

The channel has an event-free behavioural model in Verilog-A, with the pins
of the analog top. Its front end is the path gain with two poles, and its
comparator a limited first stage and two further gains with poles, fitted at
each corner to the extracted channel so that its walk matches the transistors'.
It serves as the comparator of the calibration logic's own testbench, which
runs the SystemVerilog through d_cosim. The logic also passes an Icarus reset
test and the stock OpenROAD flow on sky130hd.

## 2 Results

The figures below come from the CI run of 24 and 25 December 2026 on a fresh
clone of commit 1c59e84, in which `make check` ran `signoff run` on all six
sign-off configurations. The worst value and the range of every row that its
configurations judged or printed equal those of the run of commit 98fb71f,
whose figures equal those of the run of commit 99debfb, which the datasheet
names. In every channel testbench the five analog blocks (input
stage, gain stage, core, bias block and test-pulse injector) are the netlists
extracted from their layouts, with wiring capacitance, and only the kit's
logic cells (the TDC load and the comparator's buffer to the logic) are
simulated from their schematics. signoff's own table marks most channel rows
"on the schematic" because of those kit cells. The loop-gain row runs the
comparator's schematic with the extracted core's wiring on the loop's nodes
and the extracted bias block, because the loop cannot be broken inside an
extracted netlist. Mismatch rows give the worst of 10 fixed-seed samples at
each corner. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -30 C, high
R and C), slow_hot (ss, 1.62 V, 70 C, low R and C) and fast (ff, 1.98 V,
70 C, low R and C).

| Row | Limit | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|
| Function (errors) | 0 | 0 | 0 | 0 | 0 | met |
| Power, idle after calibration at word 10 (mW) | at most 8 | 6.11 | 5.19 | 5.28 | 7.24 | met (typical only) |
| Time walk, 40 to 200 mV (ns) | at most 1.0 (stretch 0.6) | 0.242 | 0.237 | 0.261 | 0.240 | met, stretch met |
| Line threshold used by the walk bench (mV) | near 10 | 9.75 (word 8) | 10.25 (word 10) | 10.25 (word 6) | 9.75 (word 7) | printed |
| Line threshold per word count (mV) | 0.6 to 1.7 | 1.19 | 1.00 | 1.63 | 1.31 | met (project row) |
| Comparator overdrive, worst of codes 1, 34 and 67 (mV) | at most 2.2 | 0.25 | 0.91 | 0.47 | 0.19 | met (project row) |
| Phase margin of the feedback inverter, worst of trip and idle (deg) | at least 45 | 87.3 | 83.3 | 73.0 | 99.1 | met |
| Double-pulse delay shift (ns) | at most 0.3 | 0.004 | 0.005 | 0.004 | 0.003 | met |
| Delay shift of a 40 mV pulse 40 ns after a 1 V pulse (ns) | at most 0.1 | 0.032 | 0.038 | 0.035 | 0.030 | met (project row) |
| Input return loss with the injector, 10 to 500 MHz (dB) | at least 10 (stretch 14) | 22.6 | 21.9 | 22.5 | 22.7 | met, stretch met |
| Noise at the comparator input, .noise estimate (mV rms) | at most 1.5 | 0.53 | 0.51 | 0.52 | 0.54 | met |
| Comparator core's own input-referred noise (mV rms) | printed | 0.247 | 0.216 | 0.268 | 0.269 | printed (project row) |
| Residual offset after calibration, worst sample (mV) | at most 4 | 1.19 | 1.67 | 1.34 | 0.90 | met |
| Calibration cycles at 25 MHz | at most 64 | 51.8 | 51.8 | 51.8 | 51.8 | met |
| Code moved by pulses on the sampling edges or by anode noise (steps) | at most 1 | 0 | 0 | 0 | 0 | met (project row) |
| Offset before trim, -(c0 - 34) x 1.25 mV, range over samples (mV) | printed | -11.3 to 6.3 | -5.0 to 16.3 | -3.8 to 12.5 | -20.0 to -2.5 | printed |
| Calibrated code c0, range over samples | 1 to 67 | 29 to 43 | 21 to 38 | 24 to 37 | 36 to 50 | met (project row) |
| Stage gain of the gain stage in the channel | -3.25 to -1.75 | -2.54 | -2.72 | -2.31 | -2.36 | met (project row) |
| Model walk against transistors, 40 and 200 mV (ns) | at most 0.25 (project row 0.05) | 0.012 | 0.010 | 0.013 | 0.010 | met, project row met |
| Walk after the ToT table, standard pulse, 40 to 500 mV (ns) | printed | 0.000 | 0.036 | 0.052 | 0.007 | printed (stretch row) |
| Walk after the ToT table, pulse 10 % wider (ns) | printed | 0.052 | 0.084 | 0.080 | 0.024 | printed (stretch row) |
| Walk after the ToT table, pulse 10 % narrower (ns) | printed | 0.028 | 0.048 | 0.053 | 0.022 | printed (stretch row) |
| Walk after the ToT table, 0.3 ns rise and 1.5 ns tail (ns) | printed | 0.180 | 0.170 | 0.212 | 0.192 | printed (stretch row) |
| Low test pulse, equivalent incident amplitude (mV) | 8.5 to 11.5 | 10.38 | 9.83 | 9.34 | 10.68 | met (project row) |
| High test pulse, equivalent incident amplitude (mV) | 42.5 to 57.5 | 53.61 | 49.93 | 44.25 | 53.96 | met (project row) |
| Analog channel's supply current in sleep (uA) | at most 8 at tt | 0.818 | 0.548 | 0.823 | 3.09 | met (project row, other corners printed) |
| Edges on out in sleep, pulses on the line | 0 | 0 | 0 | 0 | 0 | met (project row) |
| Wake-up, fall of sleep to done (us) | at most 15 | 12.06 | | | | met (project row) |
| Code after wake-up against the first calibration (steps) | at most 1 | 0 | | | | met (project row) |
| Samples of done high in sleep | 0 | 0 | | | | met (project row) |
| Logic supply current in sleep, flow power report (uA) | at most 2 | 1.52 | | | | met (project row) |
| Logic testbench failures (83 cases) | 0 | 0 | | | | met |
| Unknown outputs after reset, Icarus | 0 | 0 | | | | met |
| Outputs wrong after a flip of one of the 36 voted flops, Icarus | 0 | 0 | | | | met (project row) |
| Flipped copies not rewritten at the next edge, Icarus | 0 | 0 | | | | met (project row) |
| Voted flops in the routed netlist | at least 36 | 36 | | | | met (project row) |
| Worst setup and hold slack, slow and fast library corners, 5 % derate (ns) | at least 0 | 26.64 and 0.159 | | | | met |
| Routing violations after the stock flow | 0 | 0 | | | | met |

At word 0 the comparator idles at its switching point, where its buffer draws
more current.

The tt figure of the corrected walk is near zero because the ToT table was
fitted on that pulse at that corner; the other corners and shapes show what
it leaves. The rows of the five drawn blocks, each judged in its own
configuration on the extracted block, are given below from the same run.

| Block | Row | Limit | tt | slow | slow_hot | fast | Area (um2) |
|---|---|---|---|---|---|---|---|
| mastic_input | Return loss with the pad, 10 to 500 MHz (dB) | at least 10 | 23.6 | 22.8 | 23.5 | 23.6 | 23351 (217.6 x 107.3 um) |
| mastic_gain | Stage gain | -3.25 to -1.75 | -2.54 | -2.72 | -2.31 | -2.36 | 14257 (344.3 x 41.4 um) |
| mastic_core | Trim step, range over 7 segments (mV) | 1.0 to 1.5 | 1.17 to 1.21 | 1.13 to 1.16 | 1.13 to 1.18 | 1.18 to 1.21 | 6470 (71.0 x 91.1 um) |
| mastic_bias | Tail unit current (uA) | 22.5 to 27.5 | 26.1 | 25.6 | 25.0 | 26.4 | 23436 (211.8 x 110.6 um) |
| mastic_pulser | Low test pulse into 25 ohm with the pad (mV) | 8.5 to 11.5 | 10.18 | 10.87 | 9.08 | 9.83 | 7840 (116.6 x 67.2 um) |

The five blocks hold 75353 um2 of drawn area. All six configurations end in
SIGNOFF PASS. Every block passes DRC in the kit's KLayout deck and Magic's
full rules and matches its schematic in LVS, and the twelve planted faults
fail their items as they must. The low test pulse's spread over mismatch
(4.4 % of its mean at tt against an aim of 3 %) is a stretch row that is
missed and printed. The whole CI run took 6479 s on 8 cores with the six
configurations run at once, far over the project's aim of 40 minutes, of
which the channel's configuration took 6442 s (spec 6121 s, faults 319 s),
the core's 873 s, the injector's 410 s, the gain stage's 85 s and each of the
other two under 60 s. `make sim` in its own fresh clone, run beside them,
passed in 800 s. The same simulations took 2132 s in the run of commit
d0c1eb0 and 2553 and 2624 s in the two runs of commit 98fb71f, earlier on
24 December. The channel's, the core's and the injector's configurations took
2.1 to 2.5 times as long in this run as in the second of those, so the CI
time stands in the pending list. The history of the CI times is in the
design notes (section 1.9). The design budgets of the architecture that are
not met yet, the stretch rows missed and the parts not built yet stand in
`signoff/pending` with their reasons. The budgets are not rows of the
specification and gate nothing. The datasheet holds the full
characteristics.

## 3 Use

The sign-off command `signoff` is a tool that the project needs. It is
installed on the machine, not in this repository. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that every item which
failed stands in the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Draws the five blocks, builds the calibration logic for d_cosim and runs the function bench at the typical corner, printing its figures. CI runs it in its own fresh clone beside `make check`. |
| `make check` | Runs what CI runs: the Python tests and `signoff run` whole on each configuration in signoff/, then prints the pending list. |

`make layout` draws the five blocks into build/gds/, `make model` compiles the
behavioural model with OpenVAF into build/model/, and `make check` runs both
before sign-off. `make records` fits the model at each corner and records the
walk from 30 to 500 mV and the line threshold at every code, with the plots
of the datasheet, outside CI. `make crossings` runs each block's shortest
testbench at the five crossing corners outside CI, on the extracted blocks,
with the results recorded in the design notes. `make picture` draws
doc/mastic_layout.png from the GDS. `make power-up` runs the power-up case
outside CI (vdd ramped from zero in sleep and reset, sleep released at 1 us
and reset after the wake wait, then calibration, anode pulses and both test
pulses), with its last result in the design notes. `make tot-table` runs the
walk testbench at tt and writes the ToT correction table and its plot, and
`make rate` runs 200 mV trains at 1, 5 and 20 MHz at tt and plots the delay
shift of a 40 mV pulse, both outside CI.

Noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis and its devices are silent in transient. Sign-off plants twelve
faults of `tests/faults/` in copies of the project, and each must fail its
item. Each is aimed at the shortest testbench that catches it, because a
fault reruns its row at every corner.

| Fault | Slip | Must fail |
|---|---|---|
| gain_polarity | The gain stage's pair drains exchanged in its layout script | channel_stage_gain row (gain +2.54 at tt) |
| degeneration_length | The gain stage's degeneration units drawn at l = 0.2905 in place of 2.905 | channel_stage_gain row (gain -4.13 at tt) |
| sat_at_full_scale | A sum of exactly 127 taken as out of range by the logic | logic_bench row |
| pair_drain_swapped | The core's input pair inn drains strapped to trimp in its layout script | core LVS |
| dac_code_reversed | The DAC code order reversed in the core's schematic | core LVS |
| baseline_shunt_net | The input stage's baseline shunt drawn to in in place of the baseline source | input stage LVS |
| degeneration_unit_missing | One degeneration unit left out of the gain stage's resistor row | gain stage LVS |
| trial_single_sample | Every search trial decided by one sample, as before the majority | logic_bench row (pulses on the sampling edges) |
| code_bit_unvoted | Code bit 3 taken from one of its three copies alone | logic_upset row |
| voted_copies_merged | The keep attribute left off the voted copies, so synthesis merges them | voted_flops row of the flow testbench |
| clamp_switch_shorted | The core's clamp drain still strapped to its gate, as before the standby switch, so the clamp conducts in sleep | core LVS |
| pulser_switch_drain | The injector's low switch drawn with its drains on mid_high in place of in | injector LVS |

The two gain-stage slips were also run by hand on patched copies at tt,
outside CI, with `signoff sim`. With the drains exchanged the function
testbench counts 2 errors (the 40 and 200 mV pulses never fire). With the
short degeneration units the model testbench's path gain moves from -5.53 to
-9.06 and its walk error stays at 0.012 ns, so the model follows the slip.
The transistor channel then takes word 13 in place of 8 for a line threshold
near 10 mV at tt, about 0.75 mV a count, still above the 0.6 mV floor of the
threshold per count, which is why that slip is aimed at the stage gain.

The Python package `mastic` holds the measurements (interpolated crossings,
return loss from .ac, the calibration residual), the command benches that
must choose a threshold word, the model fit, the logic testbench and the flow
script. ngspice raw files are read with spicelib's
`RawRead`, checked against the point count of their header.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and mastic_core and mastic_frontend above them |
| layout/ | One drawing script a block, the shared device and via primitives, and the picture script |
| rtl/ | Calibration logic and its one-vector wrapper for d_cosim |
| model/ | Verilog-A behavioural model of the channel |
| flow/ | OpenROAD flow configuration, constraints and timing script of the logic |
| benches/ | ngspice decks, the channel and logic testbench harnesses, the Icarus reset and upset testbenches and the power-up deck |
| mastic/ | Measurement code and command benches |
| signoff/ | Sign-off configurations of the channel and the five drawn blocks, the copied locked limits and the pending list |
| tests/ | Tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review findings, design notes, model records and plots |
