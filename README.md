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
The gain stage amplifies the difference between the two, so supply,
temperature and process move both sides alike and the comparator sees only the
pulse and the mismatch. The trim DAC then has to remove mismatch alone. This
replica baseline cell is the technique that sets the design apart.

```
 anode line 50R    pad 0.5 pF
 ──────────────────┬──────► in ┌──────────────┐ cg_sig ┌────────────┐ gp ┌──────────────┐ out ┌──────────┐
                                │ mastic_input ├───────►│ mastic_gain├───►│ mastic_core  ├────►│ TDC load │
                                │ 8 CG cells + │ cg_ref │ degenerated│ gn │  comparator  │     └──────────┘
                                │ baseline cell├───────►│ diff pair  ├───►│  + trim DAC  │──┐
                                └──────▲───────┘        └─────▲──────┘    └──▲─────▲─────┘  │ comp
                    iref ┌─────────────┐│vg                   │vbn, vbnc     │vbn  │code[6:0]
            bench ──────►│ mastic_bias │┴─────────────────────┴──────────────┘ ┌───┴───────┐ │
            50 uA        └─────────────┘       vbd, vbdc to the DAC            │ mastic_cal│◄┘
                                         clk 25 MHz, rst_n, word[3:0] ───────►│ SAR + add ├──► done, sat
                                                                               └───────────┘
```

The signs are fixed so that gp - gn = -5 x v(in). A negative anode pulse
raises the input cells' current, cg_sig falls by about twice the pulse, and
the inverting gain stage drives gp - gn positive. out rises when gp - gn
exceeds the switching point S(c) = (c - 34) x s + V at trim code c, with the
step s near 1.25 mV at the comparator input.

No block has a feedback amplifier or a self-biased loop. The bias is a
cascoded mirror of the bench's iref and every stage is open loop, so no
stability or start-up row applies.

## 2 Results
RESULTS_TABLE

## 3 Use

The sign-off command `signoff` is a tool that the project needs. It is
installed on the machine, not in this repository. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that every item which
failed stands in the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Builds the calibration logic for d_cosim and runs the function bench at the typical corner, printing its figures. |
| `make check` | Runs what CI runs: the Python tests and `signoff run` whole on each configuration in signoff/, then prints the pending list. |

`make power-up` runs the power-up case outside CI (vdd ramped from zero,
reset held for 10 us, calibration and pulses).

The Python package `mastic` holds the measurements (interpolated crossings,
return loss from .ac, the calibration residual) and the command benches that
must choose a threshold word. ngspice raw files are read with spicelib's
`RawRead`, checked against the point count of their header.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and mastic_core and mastic_frontend above them |
| rtl/ | Calibration logic and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks, the channel testbench harness and the power-up deck |
| mastic/ | Measurement code and command benches |
| signoff/ | Sign-off configuration, the copied locked limits and the pending list |
| tests/ | Tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design review findings and design notes |
