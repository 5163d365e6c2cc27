# ------------------------------------------------------------------------------
# stability.py   phase margin of the comparator's feedback inverter
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from mastic import deck
from mastic.channel import code_sources, fail, report, run_folder, supply
from mastic.measure import MeasureError, crossings, loop_gain, phase_margin, spice_number
from mastic.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent

TRIP_CODE = 34
IDLE_STEPS = 40
COARSE = (-30e-3, 30e-3, 0.25e-3)
FINE_HALF_SPAN = 0.5e-3
FINE_STEP = 5e-6
AC_SWEEP = "ac dec 40 1k 100g"

# Extracted nets of the core that the loop runs through. The nets between the
# feedback resistor's halves and on the clamp's drain lie inside the probed
# comparator, so their wiring is added there.
DRIVE, SHARP = "xcomparator_drive", "xcomparator_sharp"
INNER = ("feedback_drive", "feedback_sharp", "clamp_drain")
CLAMP = "@m.xcomparator.xclamp.msky130_fd_pr__nfet_01v8_lvt[id]"


# ------------------------------------------------------------------------------
# Comparator with the loop broken at drive
# ------------------------------------------------------------------------------

def probed_comparator(inner):
    """The comparator's schematic with the gates of its first inverter moved
    from drive to drive_gate, and drive, drive_gate and sharp brought out, so
    that the bench can put its injection sources between drive and the gates.
    inner maps the loop's inner nets to their wiring capacitance."""
    text = (ROOT / "spice" / "mastic_comparator.spice").read_text()
    header = ".subckt mastic_comparator inp inn out trimp trimn sleep vbn vdd vss"
    if text.count(header) != 1:
        raise MeasureError("comparator schematic: subcircuit header not found")
    text = text.replace(header, ".subckt mastic_comparator_probed inp inn out trimp trimn sleep vbn vdd vss "
                                "drive drive_gate sharp")
    wiring = "".join(f"Cwire_{net} {net} vss {value:.6e}\n" for net, value in inner.items())
    text = text.replace(".ends mastic_comparator", wiring + ".ends mastic_comparator_probed")
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in ("xsharp_n", "xsharp_p"):
            if fields[1:3] != ["sharp", "drive"]:
                raise MeasureError(f"comparator schematic: unexpected inverter line {line!r}")
            fields[2] = "drive_gate"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != 2:
        raise MeasureError("comparator schematic: the first inverter's two devices were not found")
    return "\n".join(lines)


def core_capacitors(netlist):
    """(nodes, value) of every capacitor of the extracted core."""
    body = re.search(r"^\.subckt mastic_core\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if body is None:
        raise MeasureError("no mastic_core subcircuit in the sign-off netlist")
    capacitors = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            capacitors.append(({fields[1], fields[2]}, spice_number(fields[3])))
    return capacitors


def extracted_capacitance(netlist):
    """Wiring capacitance of drive and sharp in the extracted core, in farads:
    (drive to ground, sharp to ground, drive to sharp). Coupling to any other
    net is taken to ground."""
    drive = sharp = between = 0.0
    for nodes, value in core_capacitors(netlist):
        if nodes == {DRIVE, SHARP}:
            between += value
        elif DRIVE in nodes:
            drive += value
        elif SHARP in nodes:
            sharp += value
    if drive == 0 or sharp == 0:
        raise MeasureError("no extracted capacitance on drive or sharp: the core is not extracted")
    return drive, sharp, between


def inner_capacitance(netlist):
    """Wiring capacitance of each inner net of the loop to ground, in farads.
    Coupling to any other net, drive and sharp included, is taken to ground."""
    inner = dict.fromkeys(INNER, 0.0)
    for nodes, value in core_capacitors(netlist):
        for net in INNER:
            if "xcomparator_" + net in nodes:
                inner[net] += value
    missing = [net for net, value in inner.items() if value == 0]
    if missing:
        raise MeasureError(f"no extracted capacitance on {', '.join(missing)}")
    return inner


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_deck(title, capacitance, inner, control, vdd):
    drive, sharp, between = capacitance
    return "\n".join([
        title,
        Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        f".include {ROOT / 'spice' / 'mastic_trim_dac.spice'}",
        probed_comparator(inner),
        f"Vsupply vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Xbias iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias",
        "Vsleep sleep 0 0",

        # gain stage outputs about their rest common mode
        f"Vcm cm 0 {vdd - 0.5:.4f}",
        "Vdiff diff 0 0",
        "Ep drive_p cm diff 0 0.5",
        "En drive_n cm diff 0 -0.5",
        "Rp drive_p inp 1.4k",
        "Rn drive_n inn 1.4k",

        "Xcomparator inp inn out trimp trimn sleep vbn vdd 0 drive drive_gate sharp mastic_comparator_probed",
        "Xdac code6 code5 code4 code3 code2 code1 code0 trimp trimn vbd vbdc vdd 0 mastic_trim_dac",
        *code_sources(TRIP_CODE, vdd),
        "Xtdc out 0 0 vdd vdd tdc_in sky130_fd_sc_hd__clkbuf_4",
        "Cwire out 0 50f",

        # extracted wiring of the loop's two nodes
        f"Cdrive drive 0 {drive:.6e}",
        f"Csharp sharp 0 {sharp:.6e}",
        f"Cbetween drive sharp {between:.6e}",

        # Middlebrook's double injection, drive (return) to the gates (forward)
        "Vprobe drive drive_gate dc 0 ac 0",
        "Iprobe 0 drive dc 0 ac 0",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def code_alters(code, vdd):
    return [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(7)]


def find_trip(folder, capacitance, inner, vdd):
    """Differential input at which out rises through vdd/2 at the trip code,
    from a coarse and then a fine DC sweep."""
    low, high, step = COARSE
    for name in ("trip_coarse", "trip_fine"):
        control = ["save v(out)", f"dc vdiff {low:.6e} {high:.6e} {step:.6e}", f"write {name}.raw v(out)"]
        deck.run(folder, name, bench_deck(f"MASTIC comparator loop, {name}", capacitance, inner, control, vdd))
        traces = read_raw(folder / f"{name}.raw", ["v(v-sweep)", "v(out)"])
        rises = crossings(traces["v(v-sweep)"], traces["v(out)"], vdd / 2, "rise")
        if rises.size != 1:
            raise MeasureError(f"{name}: out rises {rises.size} times across the sweep, not once")
        trip = float(rises[0])
        low, high, step = trip - FINE_HALF_SPAN, trip + FINE_HALF_SPAN, FINE_STEP
    return trip


def injection_runs(folder, capacitance, inner, trip, vdd):
    """Operating point and the two injection runs at the trip and at the
    clamped idle point, where the trip code is raised by IDLE_STEPS."""
    control = [f"alter vdiff dc = {trip:.9e}"]
    for point, code in (("trip", TRIP_CODE), ("idle", TRIP_CODE + IDLE_STEPS)):
        control += code_alters(code, vdd)
        control += ["save all", "op", f"print v(drive) v(sharp) v(out) {CLAMP}"]
        for run, voltage, current in (("voltage", 1, 0), ("current", 0, 1)):
            control += [
                f"alter vprobe acmag = {voltage}",
                f"alter iprobe acmag = {current}",
                "save v(drive) v(drive_gate) i(vprobe)",
                AC_SWEEP,
                f"write {point}_{run}.raw v(drive) v(drive_gate) i(vprobe)",
            ]
    return deck.run(folder, "loop", bench_deck("MASTIC comparator loop gain", capacitance, inner, control, vdd))


def operating_points(log):
    """Clamp current and node voltages printed by each operating point."""
    text = Path(log).read_text(errors="replace")
    points = []
    for block in re.findall(r"v\(drive\) = ([-+0-9.eE]+).*?v\(sharp\) = ([-+0-9.eE]+).*?"
                            r"v\(out\) = ([-+0-9.eE]+).*?\[id\] = ([-+0-9.eE]+)", text, re.S):
        points.append([float(value) for value in block])
    if len(points) != 2:
        raise MeasureError(f"{log}: found {len(points)} operating points, expected 2")
    return points


def point_gain(folder, point):
    voltage = read_raw(folder / f"{point}_voltage.raw", ["frequency", "v(drive)", "v(drive_gate)"])
    current = read_raw(folder / f"{point}_current.raw", ["frequency", "i(vprobe)"])
    frequency = np.real(voltage["frequency"])
    if not np.allclose(frequency, np.real(current["frequency"])):
        raise MeasureError(f"{point}: the two injection runs differ in frequency")
    return frequency, loop_gain(voltage["v(drive)"], voltage["v(drive_gate)"], current["i(vprobe)"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder, vdd = run_folder(), supply()
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        capacitance = extracted_capacitance(netlist)
        inner = inner_capacitance(netlist)
        trip = find_trip(folder, capacitance, inner, vdd)
        log = injection_runs(folder, capacitance, inner, trip, vdd)
        points = operating_points(log)
        margins = {}
        for point in ("trip", "idle"):
            frequency, gain = point_gain(folder, point)
            margins[point] = phase_margin(frequency, gain) + (abs(gain[0]),)
    except (MeasureError, RawFileError, RuntimeError) as error:
        fail(str(error))

    print("Loop broken at drive on the comparator's schematic, with the extracted core's")
    print("wiring capacitance of drive, sharp and the loop's inner nets added.")
    report("drive_wiring_ff", capacitance[0], 1e15)
    report("sharp_wiring_ff", capacitance[1], 1e15)
    report("drive_sharp_ff", capacitance[2], 1e15)
    for net, value in inner.items():
        report(f"{net}_wiring_ff", value, 1e15)
    report("trip_input_mv", trip, 1e3)
    for point, (drive, sharp, out, clamp) in zip(("trip", "idle"), points):
        margin, crossover, low_gain = margins[point]
        report(f"{point}_drive_v", drive)
        report(f"{point}_sharp_v", sharp)
        report(f"{point}_clamp_ua", clamp, 1e6)
        report(f"{point}_loop_gain", low_gain)
        report(f"{point}_margin_deg", margin)
        if crossover is None:
            print(f"{point}: the loop gain stays under unity, so no crossover")
        else:
            report(f"{point}_crossover_mhz", crossover, 1e-6)
    report("phase_margin_deg", min(margin for margin, _, _ in margins.values()))


if __name__ == "__main__":
    main()
