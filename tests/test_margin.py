"""Clock phase margin tests."""

import numpy as np
import pytest

from hilock import margin
from hilock.margin import MarginError, Point, Window
from hilock.prbs import prbs7
from waves import wave_through

UI = 800e-12
STEP = UI / 10
RESOLUTION = 5e-12
SENT = prbs7(600, 0x5A)


def errors_outside(early, late, early_errors=40, late_errors=3):
    """Errors against phase with an error-free window from early to late, repeating every UI."""
    def count(phase):
        folded = early + np.mod(phase - early, UI)
        if folded <= late:
            return 0
        return early_errors if folded - late > (early + UI - folded) else late_errors
    return count


def measurer(function):
    calls = []

    def measure(phases):
        calls.append(list(phases))
        return [Point(phase=phase, errors=function(phase), bits=254, lag=0) for phase in phases]
    measure.calls = calls
    return measure


def scan(function, start=0.0, steps=10):
    return [Point(phase=start + index * UI / steps, errors=function(start + index * UI / steps), bits=254, lag=0)
            for index in range(steps)]


def measure_window(early, late, predicted=None, **options):
    """Window found from predicted edges, by default the true ones on the 5 ps grid"""
    function = errors_outside(early, late, **options)
    measure = measurer(function)
    predicted = predicted or (round(early / RESOLUTION) * RESOLUTION, round(late / RESOLUTION) * RESOLUTION)
    bracketed, _ = margin.bracket_edges(measure, [], *predicted, 10e-12, 40e-12, UI, 48)
    widest = max(bracketed.early - bracketed.early_bad, bracketed.late_bad - bracketed.late)
    window, _ = margin.bisect_edges(measure, bracketed, RESOLUTION, margin.rounds_needed(widest, RESOLUTION))
    return margin.shifted(window, UI), measure.calls


@pytest.mark.parametrize("early, late", [(137.3e-12, 611.9e-12), (52.1e-12, 404.4e-12), (395.6e-12, 747.2e-12)])
def test_bisection_finds_both_edges(early, late):
    print(f"window {early * 1e12:.1f} to {late * 1e12:.1f} ps")
    window, calls = measure_window(early, late)
    assert window.early_bad < early <= window.early <= early + RESOLUTION
    assert late - RESOLUTION <= window.late <= late < window.late_bad
    assert window.width == pytest.approx(late - early, abs=2 * RESOLUTION)
    assert window.resolution <= RESOLUTION * (1 + 1e-9)


def test_window_wrapping_past_the_scan():
    print("window from 520 ps to 1090 ps, past the end of a scan over 0 to 800 ps")
    window, _ = measure_window(520.4e-12, 1090.7e-12)
    assert window.early == pytest.approx(520.4e-12, abs=RESOLUTION)
    assert window.late == pytest.approx(1090.7e-12, abs=RESOLUTION)
    assert window.width / UI == pytest.approx(570.3 / 800, abs=0.0125)


@pytest.mark.parametrize("early_errors, late_errors", [(60, 1), (1, 60)])
def test_unequal_edges_in_both_orders(early_errors, late_errors):
    print(f"{early_errors} errors before the window, {late_errors} after it")
    window, _ = measure_window(201.7e-12, 488.8e-12, early_errors=early_errors, late_errors=late_errors)
    assert window.early == pytest.approx(201.7e-12, abs=RESOLUTION)
    assert window.late == pytest.approx(488.8e-12, abs=RESOLUTION)


def test_narrow_and_wide_windows_differ_by_their_width():
    narrow, _ = measure_window(300.2e-12, 500.3e-12)
    wide, _ = measure_window(100.1e-12, 700.5e-12)
    print(f"narrow {narrow.width / UI:.3f} UI, wide {wide.width / UI:.3f} UI")
    assert narrow.width / UI == pytest.approx(0.25, abs=0.0125)
    assert wide.width / UI == pytest.approx(0.75, abs=0.0125)


def test_swapped_edges_fail():
    with pytest.raises(MarginError):
        margin.check_window(Window(early=500e-12, late=200e-12, early_bad=420e-12, late_bad=280e-12))
    with pytest.raises(MarginError):
        margin.bisect_edges(measurer(lambda phase: 0), Window(early=100e-12, late=500e-12, early_bad=180e-12,
                                                             late_bad=580e-12), RESOLUTION, 5)


def test_too_few_rounds_fail():
    function = errors_outside(137.3e-12, 611.9e-12)
    bracketed, _ = margin.bracket_edges(measurer(function), [], 100e-12, 650e-12, 10e-12, 40e-12, UI, 48)
    assert bracketed.resolution > RESOLUTION
    with pytest.raises(MarginError):
        margin.bisect_edges(measurer(function), bracketed, RESOLUTION, 0)


def half_rate_outputs(bits, first_edge, delay, end, high=1.8):
    """CMOS outputs of a half-rate pair: bit 2k on d0 and 2k + 1 on d1, each held for one clock period,
    d0 updated delay after each rising clock edge and d1 one UI later."""
    time = np.arange(0.0, end, 5e-12)
    outputs = []
    for phase in (0, 1):
        value = np.zeros_like(time)
        for cycle in range(len(bits) // 2):
            start = first_edge + cycle * 2 * UI + phase * UI + delay
            value[(time >= start) & (time < start + 2 * UI)] = high * bits[2 * cycle + phase]
        outputs.append(value)
    return time, outputs


def test_lag_search_finds_known_lag():
    # The first bit read is d1 of cycle 4, sent bit 40 + 9
    first_edge = 1.3e-9
    time, outputs = half_rate_outputs(SENT[40:], first_edge, 310e-12, 230e-9)
    received, offsets = margin.received_bits(time, outputs, 0.9, first_edge, 2 * UI, 5, 127)
    point = margin.compare_phase(received, SENT, 250e-12)
    print(f"lag {point.lag}, sampling offsets {[round(o * 1e12) for o in offsets]} ps")
    assert (point.errors, point.bits, point.lag) == (0, 254, 49)
    assert offsets == pytest.approx([310e-12, 310e-12 + UI], abs=10e-12)


def test_flipped_bit_counted():
    first_edge = 1.3e-9
    bits = list(SENT[40:])
    bits[31] ^= 1
    time, outputs = half_rate_outputs(bits, first_edge, 310e-12, 230e-9)
    received, _ = margin.received_bits(time, outputs, 0.9, first_edge, 2 * UI, 5, 127)
    assert margin.compare_phase(received, SENT, 0.0).errors == 1


def test_garbled_or_short_outputs_fail():
    first_edge = 1.3e-9
    time, outputs = half_rate_outputs(SENT[40:], first_edge, 310e-12, 230e-9)
    broken = outputs[0].copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        margin.received_bits(time, [broken, outputs[1]], 0.9, first_edge, 2 * UI, 5, 127)
    with pytest.raises(MarginError):
        margin.received_bits(time[:20000], [outputs[0][:20000], outputs[1][:20000]], 0.9, first_edge, 2 * UI, 5,
                             127)
    with pytest.raises(MarginError):
        margin.received_bits(time, [], 0.9, first_edge, 2 * UI, 5, 127)


def test_scan_file_round_trip_and_garbled_rows(tmp_path):
    path = tmp_path / "scan.csv"
    points = scan(errors_outside(100e-12, 500e-12))
    margin.write_scan(path, points)
    back = margin.read_scan(path)
    assert [(p.errors, round(p.phase * 1e12, 2)) for p in back] == [(p.errors, round(p.phase * 1e12, 2))
                                                                    for p in points]
    path.write_text(path.read_text().replace("254", "x", 1))
    with pytest.raises(MarginError):
        margin.read_scan(path)
    path.write_text("phase_ps,errors,bits,lag\n")
    with pytest.raises(MarginError):
        margin.read_scan(path)


def test_window_from_points_matches_the_bisection():
    function = errors_outside(520.4e-12, 1090.7e-12)
    measure = measurer(function)
    bracketed, first = margin.bracket_edges(measure, scan(function), 500e-12, 350e-12, 10e-12, 40e-12, UI, 48)
    window, measured = margin.bisect_edges(measure, bracketed, RESOLUTION, 3)
    assert margin.same_window(margin.window_from_points(scan(function) + first + measured, UI), window, UI)


def test_window_from_points_sees_an_errored_phase_inside():
    points = [Point(phase=phase * 1e-12, errors=errors, bits=254, lag=0)
              for phase, errors in ((0, 9), (100, 0), (200, 0), (300, 2), (400, 0), (500, 0), (600, 0), (700, 4))]
    window = margin.window_from_points(points, UI)
    print(f"window {window.early * 1e12:.0f} to {window.late * 1e12:.0f} ps")
    assert (window.early, window.late) == pytest.approx((400e-12, 600e-12))
    with pytest.raises(MarginError):
        margin.window_from_points(points[1:3], UI)
    with pytest.raises(MarginError):
        margin.window_from_points([Point(phase=0.0, errors=3, bits=254, lag=0)] * 3, UI)


def test_reference_too_short_for_every_lag_fails():
    with pytest.raises(MarginError):
        margin.compare_phase(SENT[100:354], SENT[:300], 0.0)


def test_rounds_for_the_scan_steps():
    assert [margin.rounds_needed(UI / steps, RESOLUTION) for steps in (5, 10, 20, 40)] == [5, 4, 3, 2]


def test_window_edge_one_period_past_its_measured_phase():
    # The late edge's good side is the scan's 160 ps phase, one UI on
    errored = {200: 20, 980: 50, 970: 18, 205: 12, 965: 2}
    phases = [index * 40 for index in range(20)] + [220, 980, 210, 970, 205, 965]
    points = [Point(phase=phase * 1e-12, errors=errored.get(phase, 0), bits=254, lag=16) for phase in phases]
    window = margin.window_from_points(points, UI)
    print(f"window {window.early * 1e12:.0f} to {window.late * 1e12:.0f} ps")
    assert (window.early, window.late, window.early_bad, window.late_bad) == pytest.approx(
        (210e-12, 960e-12, 205e-12, 965e-12), abs=1e-16)
    bisected = Window(early=210e-12, late=160e-12 + UI, early_bad=205e-12, late_bad=965e-12)
    assert margin.same_window(window, bisected, UI)
    assert not margin.same_window(window, Window(early=215e-12, late=960e-12, early_bad=205e-12,
                                                 late_bad=965e-12), UI)


def sampled_wave(phase, offset, jitter, bits=SENT[:300], start=2e-9):
    """Latch clock crossing every UI from start + phase, and a latch input whose crossings follow the
    instants by offset plus jitter, taken in turn"""
    instants = start + phase + UI * np.arange(len(bits))
    clock_time, clock = wave_through(instants)
    edges = [instants[index] + offset + jitter[count % len(jitter)]
             for count, index in enumerate(np.nonzero(np.diff(bits))[0])]
    data_time, data = wave_through(edges, end=clock_time[-1])
    time = np.union1d(clock_time, data_time)
    return time, np.interp(time, data_time, data), np.interp(time, clock_time, clock), instants


@pytest.mark.parametrize("phase, offset, centre", [(120e-12, 300e-12, 420e-12), (700e-12, 300e-12, 200e-12),
                                                   (40e-12, 795e-12, 35e-12)])
def test_band_follows_the_crossings(phase, offset, centre):
    time, data, clock, instants = sampled_wave(phase, offset, [-12e-12, 4e-12, 4e-12, 4e-12])
    band = margin.predicted_band(time, data, clock, phase, UI, instants[10], instants[250])
    print(f"phase {phase * 1e12:.0f} ps, crossings {offset * 1e12:.0f} ps on: band at {band.centre * 1e12:.2f} ps, "
          f"{band.before * 1e12:.2f} before, {band.after * 1e12:.2f} after, {band.crossings} crossings")
    assert band.centre == pytest.approx(centre, abs=0.5e-12)
    assert band.before == pytest.approx(12e-12, abs=0.5e-12)
    assert band.after == pytest.approx(4e-12, abs=0.5e-12)
    assert 100 < band.crossings < 140


def test_band_garbled_or_missing_input_fails():
    time, data, clock, instants = sampled_wave(120e-12, 300e-12, [0.0])
    span = (instants[10], instants[250])
    broken = data.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MarginError, match="NaN"):
        margin.predicted_band(time, broken, clock, 0.0, UI, *span)
    with pytest.raises(MarginError):
        margin.predicted_band(time, data[:-5], clock, 0.0, UI, *span)
    with pytest.raises(MarginError, match="crossings of the latch input"):
        margin.predicted_band(time, np.ones_like(data), clock, 0.0, UI, *span)
    with pytest.raises(MarginError, match="not"):
        margin.predicted_band(time, data, clock, 0.0, UI / 2, *span)
    with pytest.raises(MarginError):
        margin.predicted_band(time, data, clock, 0.0, UI, span[1], span[0])
    with pytest.raises(MarginError):
        margin.predicted_band([], [], [], 0.0, UI, *span)


def test_good_prediction_needs_four_phases_to_bracket():
    function = errors_outside(216.3e-12, 967.1e-12)
    window, measured = margin.bracket_edges(measurer(function), [], 215e-12, 965e-12, 10e-12, 40e-12, UI, 48)
    print(f"brackets {window.early_bad * 1e12:.0f}/{window.early * 1e12:.0f} and "
          f"{window.late * 1e12:.0f}/{window.late_bad * 1e12:.0f} ps from {len(measured)} phases")
    assert len(measured) == 4
    assert (window.early_bad, window.early, window.late, window.late_bad) == pytest.approx(
        (210e-12, 220e-12, 960e-12, 970e-12), abs=1e-16)


def test_whole_search_takes_six_phases_with_a_good_prediction():
    window, calls = measure_window(216.3e-12, 967.1e-12)
    phases = sum(len(call) for call in calls)
    print(f"window {window.early * 1e12:.1f} to {window.late * 1e12:.1f} ps in {phases} phases")
    assert phases == 6
    assert (window.early_bad, window.early, window.late, window.late_bad) == pytest.approx(
        (215e-12, 220e-12, 965e-12, 970e-12), abs=1e-16)


@pytest.mark.parametrize("predicted", [(225e-12, 975e-12), (205e-12, 955e-12), (240e-12, 940e-12),
                                       (200e-12, 990e-12), (500e-12, 300e-12), (195e-12, 990e-12)])
def test_prediction_off_the_edges_is_widened_by_measurement(predicted):
    # Errors only from 967.1 to 1016.3 ps, that is 167.1 to 216.3 ps
    window, calls = measure_window(216.3e-12, 967.1e-12, predicted=predicted)
    print(f"edges predicted at {predicted[0] * 1e12:.0f} and {predicted[1] * 1e12:.0f} ps: window "
          f"{window.early * 1e12:.1f} to {window.late * 1e12:.1f} ps in {sum(len(call) for call in calls)} phases")
    assert window.early_bad < 216.3e-12 <= window.early <= 216.3e-12 + RESOLUTION
    assert 967.1e-12 - RESOLUTION <= window.late <= 967.1e-12 < window.late_bad


def test_band_wider_than_predicted_is_narrowed_near_the_prediction():
    function = errors_outside(230.4e-12, 790.2e-12)
    window, measured = margin.bracket_edges(measurer(function), [], 110e-12, 850e-12, 10e-12, 40e-12, UI, 48)
    print(f"brackets {window.early_bad * 1e12:.0f}/{window.early * 1e12:.0f} and "
          f"{window.late * 1e12:.0f}/{window.late_bad * 1e12:.0f} ps from {len(measured)} phases")
    assert window.early_bad < 230.4e-12 <= window.early <= window.early_bad + 40e-12
    assert window.late <= 790.2e-12 < window.late_bad <= window.late + 40e-12
    assert len(measured) <= 20


@pytest.mark.parametrize("early_errors, late_errors", [(60, 1), (1, 60)])
def test_prediction_with_unequal_edges_in_both_orders(early_errors, late_errors):
    window, _ = measure_window(216.3e-12, 967.1e-12, predicted=(225e-12, 960e-12), early_errors=early_errors,
                               late_errors=late_errors)
    assert window.early == pytest.approx(216.3e-12, abs=RESOLUTION)
    assert window.late == pytest.approx(967.1e-12, abs=RESOLUTION)


def test_no_errored_or_no_clean_phase_fails():
    with pytest.raises(MarginError, match="no bracket"):
        margin.bracket_edges(measurer(lambda phase: 0), [], 215e-12, 965e-12, 10e-12, 40e-12, UI, 48)
    with pytest.raises(MarginError, match="no bracket"):
        margin.bracket_edges(measurer(lambda phase: 7), [], 215e-12, 965e-12, 10e-12, 40e-12, UI, 48)
    with pytest.raises(MarginError, match="do not fit"):
        margin.bracket_edges(measurer(lambda phase: 0), [], 215e-12, 965e-12, 10e-12, 400e-12, UI, 48)
    with pytest.raises(MarginError, match="do not fit"):
        margin.bracket_edges(measurer(lambda phase: 0), [], 215e-12, 965e-12, 50e-12, 40e-12, UI, 48)


def test_bracketing_is_bounded_by_its_phase_count():
    function = errors_outside(109.3e-12, 854.1e-12)
    with pytest.raises(MarginError, match="no bracket"):
        margin.bracket_edges(measurer(function), [], 500e-12, 300e-12, 10e-12, 10e-12, UI, 6)


def test_wrong_count_of_results_fails():
    with pytest.raises(MarginError, match="results"):
        margin.bracket_edges(lambda phases: [Point(phase=0.0, errors=0, bits=254, lag=0)], [], 215e-12, 965e-12,
                             10e-12, 40e-12, UI, 48)


def test_shift_keeps_the_width_and_puts_the_early_edge_in_the_first_period():
    window = margin.shifted(Window(early=909.3e-12, late=1654.1e-12, early_bad=904.3e-12, late_bad=1659.1e-12), UI)
    assert (window.early, window.late, window.early_bad, window.late_bad) == pytest.approx(
        (109.3e-12, 854.1e-12, 104.3e-12, 859.1e-12), abs=1e-16)
    back = margin.shifted(Window(early=-90.7e-12, late=654.1e-12, early_bad=-95.7e-12, late_bad=659.1e-12), UI)
    assert back.early == pytest.approx(709.3e-12, abs=1e-16)
