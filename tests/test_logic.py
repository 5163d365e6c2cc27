# ------------------------------------------------------------------------------
# test_logic.py   answers and judging of the logic bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic import logic
from mastic.channel import CLOCK_PERIOD, RELEASE
from mastic.measure import MeasureError

VDD = 1.8


def traces_for(case, code, done_cycles, sat=False, load_cycles=1.0):
    """Bridge outputs of one calibration that loads code a cycle before done."""
    time = np.arange(0.0, logic.stop_time(case), 0.5e-9)
    start = RELEASE + 0.5e-9
    done_at = start + done_cycles * CLOCK_PERIOD
    loaded = time >= done_at - load_cycles * CLOCK_PERIOD
    traces = {"time": time,
              "v(done)": np.where(time >= done_at, VDD, 0.0),
              "v(sat)": np.where(loaded & sat, VDD, 0.0)}
    for bit in range(7):
        traces[f"v(code{bit})"] = np.where(loaded, VDD * ((code >> bit) & 1), 0.0)
    return time, traces


def plain(baseline, word):
    return logic.Case(f"test_{baseline}_{word}", baseline, word)


# ------------------------------------------------------------------------------
# Answers
# ------------------------------------------------------------------------------

def test_expected_code_and_sat():
    assert logic.expected(34, 0) == {"code": 34, "sat": False}
    assert logic.expected(1, 0) == {"code": 1, "sat": False}
    assert logic.expected(67, 15) == {"code": 127, "sat": False}
    assert logic.expected(68, 15) == {"code": 127, "sat": True}
    assert logic.expected(0, 9) == {"code": 36, "sat": True}
    assert logic.expected(-20, 0) == {"code": 0, "sat": True}
    assert logic.expected(127, 0) == {"code": 127, "sat": False}
    assert logic.expected(128, 0) == {"code": 127, "sat": True}


def test_word_is_captured_at_the_third_edge():
    assert logic.rising_edge(RELEASE, 1) == pytest.approx(140.5e-9)
    assert logic.rising_edge(RELEASE, 3) == pytest.approx(220.5e-9)
    words = {case.name: logic.calibrations(case)[0]["word"] for case in logic.cases()
             if case.name.startswith("word_change")}
    assert words == {"word_change_after_edge_1": 12, "word_change_after_edge_2": 12,
                     "word_change_after_edge_3": 3, "word_change_after_edge_4": 3}


def test_reset_cases_take_the_second_word_and_baseline():
    case = next(case for case in logic.cases() if case.name == "reset_mid_search")
    first, second = logic.calibrations(case)
    assert (first["word"], first["baseline"]) == (5, 50)
    assert (second["word"], second["baseline"], second["code"]) == (11, 30, 74)


def test_releases_and_word_changes_keep_clear_of_clock_edges():
    for case in logic.cases():
        for release in logic.releases(case):
            middle = release + 0.5e-9
            gap = min(abs(middle - logic.rising_edge(middle, 1)),
                      abs(middle - logic.rising_edge(middle, 0)))
            assert gap >= 5e-9, case.name
        for change, _ in case.word_changes:
            assert logic.rising_edge(change, 1) - change >= 5e-9, case.name
            assert change - logic.rising_edge(change, 0) >= 4e-9, case.name


def test_deck_places_the_switching_point_half_a_step_above_the_baseline():
    text = logic.deck_text(plain(34, 5), VDD)
    assert f"offset={0.5 * logic.STEP:.6e}" in text
    assert "Vword2 word2 0 1.800000e+00" in text
    assert "Vword1 word1 0 0.000000e+00" in text
    case = next(case for case in logic.cases() if case.name == "reset_mid_search")
    shift = (30 - 50) * logic.STEP / logic.GAIN
    assert f"{shift:.6e})" in logic.deck_text(case, VDD)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_right_answer_passes():
    case = plain(34, 5)
    time, traces = traces_for(case, 54, 51.75)
    differences, cycles = logic.judge(case, time, traces, VDD)
    assert differences == []
    assert cycles == [pytest.approx(51.75, abs=0.02)]


def test_wrong_code_is_caught_in_both_orders():
    low, high = plain(20, 3), plain(20, 12)
    time, traces = traces_for(low, 68, 51.75)
    differences, _ = logic.judge(low, time, traces, VDD)
    assert "code 68, expected 32" in differences
    assert "word captured 12, expected 3" in differences
    time, traces = traces_for(high, 32, 51.75)
    differences, _ = logic.judge(high, time, traces, VDD)
    assert "code 32, expected 68" in differences
    assert "word captured 3, expected 12" in differences


def test_wrong_sat_is_caught_in_both_orders():
    fits, over = plain(67, 15), plain(68, 15)
    time, traces = traces_for(fits, 127, 51.75, sat=True)
    assert logic.judge(fits, time, traces, VDD)[0] == ["sat 1, expected 0"]
    time, traces = traces_for(over, 127, 51.75, sat=False)
    assert logic.judge(over, time, traces, VDD)[0] == ["sat 0, expected 1"]


def test_late_early_or_missing_done_is_caught():
    case = plain(34, 0)
    time, traces = traces_for(case, 34, 65.0)
    assert any(text.endswith("limit 64") for text in logic.judge(case, time, traces, VDD)[0])
    time, traces = traces_for(case, 34, 20.0)
    assert any("before the search" in text for text in logic.judge(case, time, traces, VDD)[0])
    traces["v(done)"][:] = 0.0
    assert logic.judge(case, time, traces, VDD)[0] == ["done did not rise within 64 cycles"]


def test_code_loaded_with_done_is_caught():
    case = plain(34, 0)
    time, traces = traces_for(case, 34, 51.75, load_cycles=0.0)
    assert "code not held from a cycle before done on" in logic.judge(case, time, traces, VDD)[0]


def test_undefined_code_bit_is_caught():
    case = plain(34, 0)
    time, traces = traces_for(case, 34, 51.75)
    traces["v(code3)"][-100:] = VDD / 2
    differences, _ = logic.judge(case, time, traces, VDD)
    assert "code not held from a cycle before done on" in differences


def test_latest_done_and_failures_in_both_orders():
    early, late = ([], [35.75]), (["code 1, expected 2"], [40.0])
    assert logic.summary([early, late]) == (1, 40.0)
    assert logic.summary([late, early]) == (1, 40.0)
    assert logic.summary([([], [])]) == (0, None)


def test_missing_or_garbled_traces_raise():
    case = plain(34, 0)
    time, traces = traces_for(case, 34, 51.75)
    del traces["v(sat)"]
    with pytest.raises(MeasureError):
        logic.judge(case, time, traces, VDD)
    time, traces = traces_for(case, 34, 51.75)
    traces["v(code0)"] = traces["v(code0)"][:-1]
    with pytest.raises(MeasureError):
        logic.judge(case, time, traces, VDD)
    traces["v(code0)"] = np.full(time.size, np.nan)
    with pytest.raises(MeasureError):
        logic.judge(case, time, traces, VDD)


# ------------------------------------------------------------------------------
# Run outputs
# ------------------------------------------------------------------------------

def test_reset_counts_are_read():
    text = "unknown sat x at 6 ns\nreset_samples = 226\nunknown_outputs = 1\n"
    assert logic.unknown_outputs(text) == (226, 1)


@pytest.mark.parametrize("text", [
    "reset_samples = 226\n",
    "reset_samples = 226\nunknown_outputs = x\n",
    "reset_samples = 226\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "reset_samples = 0\nunknown_outputs = 0\n",
    "",
])
def test_missing_or_garbled_reset_counts_raise(text):
    with pytest.raises(logic.ResetTestError):
        logic.unknown_outputs(text)


def test_ngspice_complaints_are_found():
    clean = "Circuit: mastic\nNo. of Data Rows : 4164\nbinary raw file \"case.raw\"\n"
    assert logic.log_problems(clean) == []
    assert logic.log_problems("Cannot open shared library /x.so\n")
    assert logic.log_problems("Error on line 6 or its substitute:\n")
    assert logic.log_problems("warning, can't find model 'chan' from line\n")
