# ------------------------------------------------------------------------------
# test_logic.py   answers and judging of the logic bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mastic import logic
from mastic.channel import CLOCK_PERIOD, DONE_CYCLES, RELEASE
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
              "v(sat)": np.where(loaded & sat, VDD, 0.0),
              "v(out)": np.zeros(time.size),
              "v(in)": np.zeros(time.size)}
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
# Pulses and noise
# ------------------------------------------------------------------------------

def test_search_schedule_ends_at_the_harness_deadline():
    assert logic.DONE_EDGE == DONE_CYCLES == 52
    edges = logic.sampling_edges(RELEASE + logic.SOURCE_EDGE / 2)
    assert edges[0][0] == pytest.approx(logic.rising_edge(RELEASE, 5))
    assert edges[0][2] == pytest.approx(logic.rising_edge(RELEASE, 7))
    assert edges[7][2] == pytest.approx(logic.rising_edge(RELEASE, 49))


def test_pulses_rotate_over_the_three_samples():
    centres = logic.pulse_centres()
    assert len(centres) == logic.TRIALS
    edges = [logic.FIRST_TRIAL_EDGE + 6 * trial + 2 + trial % 3 for trial in range(8)]
    assert edges[:3] == [5, 12, 19]
    for centre, edge in zip(centres, edges):
        assert centre == pytest.approx(logic.rising_edge(RELEASE, edge))


def test_pulses_off_the_edges_keep_half_a_period_away():
    for centre in logic.pulse_centres(logic.PULSE_SHIFT):
        nearest = min(abs(centre - logic.rising_edge(centre, 0)),
                      abs(logic.rising_edge(centre, 1) - centre))
        assert nearest == pytest.approx(CLOCK_PERIOD / 2)
        assert nearest - logic.PULSE_LEAD - logic.SOURCE_EDGE > 10e-9


def test_pulse_is_low_over_its_edge_and_back_after():
    corners = logic.pulse_corners([300.5e-9])
    times = [time for time, _ in corners]
    values = [value for _, value in corners]
    assert values == [0.0, 0.0, logic.PULSE_LEVEL, logic.PULSE_LEVEL, 0.0]
    assert np.interp(300.5e-9, times, values) == logic.PULSE_LEVEL
    assert times[2] == pytest.approx(294.5e-9)
    assert times[3] == pytest.approx(304.5e-9)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_segment_rms_of_known_ramps():
    assert logic.segment_rms([0.0, 1.0]) == pytest.approx(np.sqrt(1 / 3))
    assert logic.segment_rms([2.0, 2.0, 2.0]) == pytest.approx(2.0)
    assert logic.segment_rms([1.0, -1.0]) == pytest.approx(np.sqrt(1 / 3))


def test_noise_is_seeded_and_sized_at_the_comparator():
    corners = logic.noise_corners(7, 1e-6)
    values = [value for _, value in corners]
    assert corners[1][0] - corners[0][0] == pytest.approx(logic.NOISE_STEP)
    assert corners[-1][0] >= 1e-6
    assert abs(logic.GAIN) * logic.segment_rms(values) == pytest.approx(logic.NOISE_RMS)
    assert logic.noise_corners(7, 1e-6) == corners
    assert logic.noise_corners(8, 1e-6) != corners


def test_comparator_rms_of_a_sine():
    time = np.linspace(0.0, 2e-6, 200001)
    vin = 1e-4 * np.sin(2 * np.pi * 10e6 * time)
    rms = logic.comparator_rms(time, vin, 0.0)
    assert rms == pytest.approx(abs(logic.GAIN) * 1e-4 / np.sqrt(2), rel=1e-3)
    assert logic.comparator_rms(time, 2 * vin, 0.0) == pytest.approx(2 * rms, rel=1e-3)


def test_comparator_rms_without_a_span_raises():
    with pytest.raises(MeasureError):
        logic.comparator_rms(np.array([0.0, 1e-9]), np.zeros(2), 5e-9)


def test_pulsed_and_noisy_decks_put_their_sources_in_series():
    pulsed = next(case for case in logic.cases() if case.name == "pulses_on_edges_c0_34")
    text = logic.deck_text(pulsed, VDD)
    assert "Vin in in_pulse" in text
    assert f"Vpulse in_pulse in_noise pwl(0.000000e+00 0.000000e+00 {293.5e-9:.6e}" in text
    assert "Vnoise in_noise 0 0" in text
    noisy = next(case for case in logic.cases() if case.name == "noise_near_trip_c0_34")
    text = logic.deck_text(noisy, VDD)
    assert "Vnoise in_noise 0\n+ pwl(" in text
    assert f"offset={0.1 * logic.STEP:.6e}" in text
    assert "Vin in 0" not in text


def test_pulsed_cases_cover_every_baseline_and_kind():
    names = {case.name for case in logic.cases()}
    for code in (1, 34, 64, 67):
        assert f"c0_{code}_word_0" in names
        for kind in ("pulses_on_edges", "pulses_off_edges", "quiet_near_trip", "noise_near_trip"):
            assert f"{kind}_c0_{code}" in names


# ------------------------------------------------------------------------------
# Sleep
# ------------------------------------------------------------------------------

def named(name):
    return next(case for case in logic.cases() if case.name == name)


def segment_traces(case, segments):
    """Bridge outputs that step through (start, code, done, sat) segments."""
    time = np.arange(0.0, logic.stop_time(case), 0.5e-9)
    traces = {"time": time, "v(out)": np.zeros(time.size), "v(in)": np.zeros(time.size),
              "v(done)": np.zeros(time.size), "v(sat)": np.zeros(time.size)}
    codes = np.zeros(time.size, dtype=int)
    for start, code, done, sat in segments:
        after = time >= start
        codes[after] = code
        traces["v(done)"][after] = VDD * done
        traces["v(sat)"][after] = VDD * sat
    for bit in range(7):
        traces[f"v(code{bit})"] = VDD * ((codes >> bit) & 1).astype(float)
    return time, traces


def wake_segments(case, before=70, after=None, low_from=None, due=None):
    """A plain calibration to code before, sleep, and a calibration after the wait."""
    first, second = logic.calibrations(case)[0], logic.calibrations(case)[-1]
    assertion = case.sleeps[0][0]
    low_from = low_from or logic.rising_edge(assertion, logic.SLEEP_EDGE) + 0.2e-9
    due = due or second["due"]
    done_at = first["start"] + 51.75 * CLOCK_PERIOD
    return [(done_at - CLOCK_PERIOD, before, 0, 0), (done_at, before, 1, 0),
            (low_from, 0, 0, 0), (due - CLOCK_PERIOD, second["code"] if after is None else after,
                                  0, 0), (due, second["code"] if after is None else after, 1, 0)]


def test_sleep_pin_changes_keep_clear_of_clock_edges():
    for case in logic.cases():
        for assertion, fall in case.sleeps:
            for change in (assertion, fall):
                middle = change + 0.5e-9
                gap = min(abs(middle - logic.rising_edge(middle, 1)),
                          abs(middle - logic.rising_edge(middle, 0)))
                assert gap >= 5e-9, case.name


def test_each_glitch_covers_one_rising_edge():
    glitches = [start for case in logic.cases() for start in case.glitches]
    assert glitches
    for start in glitches:
        edge = logic.rising_edge(start, 1)
        assert start + 5e-9 < edge < start + logic.GLITCH_WIDTH - 5e-9
        assert logic.rising_edge(start, 2) > start + logic.GLITCH_WIDTH + 5e-9


def test_wake_schedule():
    assert logic.WAKE_SEARCH_EDGE == 253
    assert logic.WAKE_DONE_EDGE == 302
    assert logic.WAKE_DONE_EDGE * CLOCK_PERIOD < 15e-6


def test_wake_calibration_is_due_at_edge_302_after_the_fall():
    case = named("sleep_after_done")
    first, second = logic.calibrations(case)
    assert "due" not in first
    assert second["start"] == pytest.approx(3510.5e-9)
    assert second["due"] == pytest.approx(logic.rising_edge(3510.5e-9, 302))
    assert (second["baseline"], second["code"]) == (90, 110)


def test_reset_during_the_wait_keeps_the_due_time():
    case = named("reset_in_wake_wait")
    found = logic.calibrations(case)
    assert [each["start"] for each in found] == pytest.approx([110.5e-9, 3510.5e-9, 7030.5e-9])
    assert found[1]["due"] == pytest.approx(found[2]["due"])
    assert found[2]["fall"] == pytest.approx(3510.5e-9)
    assert found[1]["end"] == pytest.approx(5030e-9)


def test_release_in_sleep_starts_nothing():
    assert logic.starts(named("sleep_with_reset")) == pytest.approx([110e-9, 3510e-9])
    assert logic.starts(named("sleep_in_wake_wait")) == pytest.approx(
        [110e-9, 3510e-9, 6830e-9])


def test_sleep_source_carries_sleeps_and_glitches():
    corners = logic.sleep_corners(named("glitch_after_done"), VDD)
    times = [time for time, _ in corners]
    assert times == pytest.approx([0.0, 2365e-9, 2366e-9, 2395e-9, 2396e-9])
    assert [value for _, value in corners] == [0.0, 0.0, VDD, VDD, 0.0]
    assert "Vsleep sleep 0 0.000000e+00" in logic.deck_text(plain(34, 0), VDD)
    assert "Vsleep sleep 0 pwl(" in logic.deck_text(named("sleep_mid_search"), VDD)


def test_right_wake_passes():
    case = named("sleep_after_done")
    time, traces = segment_traces(case, wake_segments(case))
    differences, cycles, wakes = logic.judge(case, time, traces, VDD)
    assert differences == []
    assert cycles == [pytest.approx(51.75, abs=0.02)]
    assert wakes == [pytest.approx(301.75, abs=0.02)]


def test_done_held_in_sleep_is_caught():
    case = named("sleep_after_done")
    segments = wake_segments(case, low_from=3400e-9)
    time, traces = segment_traces(case, segments)
    differences = logic.judge(case, time, traces, VDD)[0]
    assert "done not low in the sleep from 2710.0 ns" in differences
    assert "code not cleared in the sleep from 2710.0 ns" in differences


def test_early_late_or_missing_wake_is_caught():
    case = named("sleep_after_done")
    due = logic.calibrations(case)[-1]["due"]
    for moved in (-CLOCK_PERIOD, CLOCK_PERIOD):
        time, traces = segment_traces(case, wake_segments(case, due=due + moved))
        assert any("due at" in text for text in logic.judge(case, time, traces, VDD)[0])
    time, traces = segment_traces(case, wake_segments(case)[:-1])
    assert any("after the wake wait" in text for text in logic.judge(case, time, traces, VDD)[0])


def test_code_kept_through_sleep_is_caught():
    case = named("sleep_after_done")
    time, traces = segment_traces(case, wake_segments(case, after=70))
    assert "calibration 2: code 70, expected 110" in logic.judge(case, time, traces, VDD)[0]


def test_glitch_that_drops_done_is_caught():
    case = named("glitch_after_done")
    done_at = RELEASE + 0.5e-9 + 51.75 * CLOCK_PERIOD
    segments = [(done_at - CLOCK_PERIOD, 70, 0, 0), (done_at, 70, 1, 0),
                (2500e-9, 0, 0, 0), (2600e-9, 70, 1, 0)]
    time, traces = segment_traces(case, segments)
    differences = logic.judge(case, time, traces, VDD)[0]
    assert "done not held high" in differences


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_right_answer_passes():
    case = plain(34, 5)
    time, traces = traces_for(case, 54, 51.75)
    differences, cycles, _ = logic.judge(case, time, traces, VDD)
    assert differences == []
    assert cycles == [pytest.approx(51.75, abs=0.02)]


def test_wrong_code_is_caught_in_both_orders():
    low, high = plain(20, 3), plain(20, 12)
    time, traces = traces_for(low, 68, 51.75)
    differences, _, _ = logic.judge(low, time, traces, VDD)
    assert "code 68, expected 32" in differences
    assert "word captured 12, expected 3" in differences
    time, traces = traces_for(high, 32, 51.75)
    differences, _, _ = logic.judge(high, time, traces, VDD)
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
    differences, _, _ = logic.judge(case, time, traces, VDD)
    assert "code not held from a cycle before done on" in differences


def test_pulse_that_leaves_out_low_is_caught():
    case = logic.Case("pulsed", 34, 0, pulses=(300.5e-9, 580.5e-9))
    time, traces = traces_for(case, 34, 51.75)
    traces["v(out)"] = np.where(np.abs(time - 300.5e-9) < 4e-9, VDD, 0.0)
    differences, _, _ = logic.judge(case, time, traces, VDD)
    assert differences == ["out not high at the pulse at 580.5 ns"]
    traces["v(out)"] = np.where(np.abs(time - 580.5e-9) < 4e-9, VDD, 0.0)
    differences, _, _ = logic.judge(case, time, traces, VDD)
    assert differences == ["out not high at the pulse at 300.5 ns"]


def test_noisy_case_takes_one_step_either_way():
    case = logic.Case("noisy", 34, 0, margin=0.1, noise_seed=1, tolerance=1)
    for code, passes in ((33, True), (34, True), (35, True), (32, False), (36, False)):
        time, traces = traces_for(case, code, 51.75)
        traces["v(in)"] = 0.5e-3 / logic.GAIN * np.sign(np.sin(time * 1e9))
        differences, _, _ = logic.judge(case, time, traces, VDD)
        assert (differences == []) == passes, code


def test_noisy_case_at_code_one_may_saturate_at_zero():
    case = logic.Case("noisy", 1, 0, margin=0.1, noise_seed=1, tolerance=1)
    time, traces = traces_for(case, 0, 51.75, sat=True)
    traces["v(in)"] = 0.5e-3 / logic.GAIN * np.sign(np.sin(time * 1e9))
    assert logic.judge(case, time, traces, VDD)[0] == []
    time, traces = traces_for(case, 0, 51.75, sat=False)
    traces["v(in)"] = 0.5e-3 / logic.GAIN * np.sign(np.sin(time * 1e9))
    assert logic.judge(case, time, traces, VDD)[0] == [
        "code 0 with sat 0, expected one of 0 with sat 1, 1 with sat 0, 2 with sat 0"]


def test_noise_of_the_wrong_size_is_caught():
    case = logic.Case("noisy", 34, 0, margin=0.1, noise_seed=1, tolerance=1)
    time, traces = traces_for(case, 34, 51.75)
    for scale, passes in ((0.5, False), (1.0, True), (2.0, False)):
        traces["v(in)"] = scale * 0.5e-3 / logic.GAIN * np.sign(np.sin(time * 1e9))
        differences, _, _ = logic.judge(case, time, traces, VDD)
        assert (differences == []) == passes, scale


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


def test_upset_counts_are_read():
    text = ("upset error code 0111110 after voted_a[5] at 2761 ns\n"
            "upset_flips = 36\nupset_errors = 4\nupset_left = 1\n")
    assert logic.upset_counts(text) == (36, 4, 1)
    assert logic.upset_counts("upset_flips = 36\nupset_errors = 0\nupset_left = 0\n") == (
        36, 0, 0)


@pytest.mark.parametrize("text", [
    "upset_flips = 0\nupset_errors = 0\nupset_left = 0\n",
    "upset_flips = 33\nupset_errors = 0\nupset_left = 0\n",
    "upset_flips = 35\nupset_errors = 0\nupset_left = 0\n",
    "upset_flips = 36\nupset_left = 0\n",
    "upset_flips = 36\nupset_errors = none\nupset_left = 0\n",
    "upset_flips = 36\nupset_errors = 0\nupset_errors = 0\nupset_left = 0\n",
    "",
])
def test_missing_short_or_garbled_upset_counts_raise(text):
    with pytest.raises(logic.UpsetTestError):
        logic.upset_counts(text)


def test_ngspice_complaints_are_found():
    clean = "Circuit: mastic\nNo. of Data Rows : 4164\nbinary raw file \"case.raw\"\n"
    assert logic.log_problems(clean) == []
    assert logic.log_problems("Cannot open shared library /x.so\n")
    assert logic.log_problems("Error on line 6 or its substitute:\n")
    assert logic.log_problems("warning, can't find model 'chan' from line\n")
