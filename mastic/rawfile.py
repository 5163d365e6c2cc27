# ------------------------------------------------------------------------------
# rawfile.py   checked reading of ngspice raw files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def _header_points(path):
    with open(path, "rb") as stream:
        head = stream.read(65536)
    for line in head.split(b"\n"):
        if line.startswith(b"No. Points:"):
            try:
                return int(line.split(b":", 1)[1])
            except ValueError:
                break
    raise RawFileError(f"{path}: no readable 'No. Points' line in the header")


def read_raw(path, names, plot=0):
    """Return {name: array} for the traces named, from one plot of a raw file.

    The trace names are matched without regard to case, as ngspice writes
    them (v(out), i(vdd), frequency, time). Every trace must be present,
    finite and as long as the header says.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: missing")
    points = _header_points(path)
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable ({error})") from error

    available = {name.lower(): name for name in raw.get_trace_names()}
    traces = {}
    for name in names:
        key = name.lower()
        if key not in available:
            raise RawFileError(f"{path}: no trace {name}")
        try:
            values = np.asarray(raw.get_trace(available[key]).get_wave(plot))
        except Exception as error:
            raise RawFileError(f"{path}: trace {name} unreadable ({error})") from error
        if values.size != points:
            raise RawFileError(
                f"{path}: trace {name} has {values.size} points, header says {points}")
        if np.iscomplexobj(values):
            if not np.all(np.isfinite(values.real)) or not np.all(np.isfinite(values.imag)):
                raise RawFileError(f"{path}: trace {name} holds non-finite values")
        else:
            values = values.astype(float)
            if not np.all(np.isfinite(values)):
                raise RawFileError(f"{path}: trace {name} holds non-finite values")
        traces[name] = values
    return traces
