# ------------------------------------------------------------------------------
# test_records.py   reading the model bench's fitted parameters
# ------------------------------------------------------------------------------

import pytest

from mastic.measure import MeasureError
from mastic.records import PARAMETERS, parameters_from, read_figures, supply_of

FIGURES = {name: float(index + 1) for index, name in enumerate(PARAMETERS)}


def test_figures_are_read_and_scaled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("\n".join(f"{name} = {value:g}" for name, value in FIGURES.items())
                   + "\nnoise in the log\nword = 8\n")
    figures = read_figures(log)
    assert figures["word"] == 8
    parameters = parameters_from(figures)
    assert parameters["tau_front"] == pytest.approx(FIGURES["tau_front_ps"] * 1e-12)
    assert parameters["step"] == pytest.approx(FIGURES["step_mv"] * 1e-3)
    assert parameters["delay"] == pytest.approx(FIGURES["fixed_delay_ns"] * 1e-9)
    assert parameters["gain"] == FIGURES["gain"]
    assert parameters["zero_code"] == 34


def test_a_missing_parameter_raises():
    figures = dict(FIGURES)
    del figures["tau_first_ps"]
    with pytest.raises(MeasureError, match="tau_first_ps"):
        parameters_from(figures)


def test_supply_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp -30\n.param vdd=1.62\n")
    assert supply_of(header) == pytest.approx(1.62)
    header.write_text("* slow\n.temp -30\n")
    with pytest.raises(MeasureError):
        supply_of(header)
