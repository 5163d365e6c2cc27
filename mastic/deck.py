# ------------------------------------------------------------------------------
# deck.py   channel decks for the command benches
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice settings of the kit's decks: one thread, HSPICE compatibility
SPICE_INIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LOGIC_SAVED = ["v(out)", "v(done)", "v(sat)", "v(in)"] + [
    f"v(code{bit})" for bit in range(6, -1, -1)]
SAVED = LOGIC_SAVED + ["v(xchannel.gp)", "v(xchannel.gn)"]


def pwl(corners):
    points = " ".join(f"{time:.6e} {value:.6e}" for time, value in corners)
    return f"pwl({points})"


def channel_deck(word, release, anode_corners, control, frontend=None):
    """A whole channel deck: kit header, leaf cells, analog top and harness.

    frontend replaces the transistor analog top by other lines that define
    mastic_frontend, such as the behavioural model.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    harness = (ROOT / "benches" / "channel.inc").read_text().replace("$ROOT", str(ROOT))
    if frontend is None:
        frontend = f".include {ROOT / 'spice' / 'mastic_frontend.spice'}"
    return "\n".join([
        "MASTIC channel command bench",
        header,
        netlist,
        frontend,
        harness,
        f".param word = {word}",
        f".param t_release = {release:.6e}",
        ".param supply_start = 1",
        ".param supply_ramp = 1n",
        "Vtp tp 0 0",
        "Vtp_high tp_high 0 0",
        "Vsleep sleep 0 0",
        f"Vanode anode 0 {pwl(anode_corners)} ac 1",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def transient(stop, raw_name, saved=SAVED):
    saved = " ".join(saved)
    return [f"save {saved}", f"tran 0.1n {stop:.6e} 0 0.5n", f"write {raw_name} {saved}"]


def small_signal(frequency, raw_name):
    saved = "v(in) v(xchannel.gp) v(xchannel.gn)"
    return [f"save {saved}", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
            f"write {raw_name} {saved}"]


def run(folder, name, text, timeout=1800, osdi=()):
    """Run one deck in folder; a failed or silent ngspice run raises."""
    folder = Path(folder)
    # Runs in one folder can start together, so the settings file is replaced
    # whole, never rewritten in place.
    init = SPICE_INIT + "".join(f"osdi {Path(path).resolve()}\n" for path in osdi)
    scratch = folder / f".spiceinit.{name}"
    scratch.write_text(init)
    os.replace(scratch, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout)
    body = log.read_text(errors="replace")
    if result.returncode != 0 or "aborted" in body or "Timestep too small" in body:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return log
