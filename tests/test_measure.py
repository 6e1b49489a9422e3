import numpy as np
import pytest

from nevka import measure
from nevka.measure import MeasurementError


def test_bisect_finds_each_level():
    truth = np.array([0.8123, 1.2, 1.5871])
    found = measure.bisect(lambda level: level > truth, truth - 0.05, truth + 0.07, 20)
    assert np.allclose(found, truth, atol=1e-6)


def test_bisect_takes_one_as_above():
    truth = np.array([0.01])
    with pytest.raises(MeasurementError):
        measure.bisect(lambda level: level < truth, truth - 0.05, truth + 0.05, 16)


def test_bisect_fails_outside_window():
    truth = np.array([0.0, 0.2])
    with pytest.raises(MeasurementError, match=r"\[2\]"):
        measure.bisect(lambda level: level > truth, np.array([-0.1, -0.1]), np.array([0.1, 0.1]), 14)


def test_search_widens_a_missed_window():
    truth = np.array([0.5, 0.02, -0.2])
    calls = []

    def decide(level):
        calls.append(level.copy())
        return level > truth

    found = measure.search(decide, np.array([0.45, -0.05, -0.05]), np.array([0.55, 0.05, 0.05]), 12)
    assert np.allclose(found, truth, atol=1e-4)
    assert len(calls) == 24


def test_search_keeps_levels_found_first():
    truth = np.array([0.01, 0.3])
    found = measure.search(lambda level: level > truth, np.array([-0.1, -0.1]), np.array([0.1, 0.1]), 14)
    assert np.allclose(found, truth, atol=1e-4)


def test_sparse_search_asks_only_for_levels_not_found():
    truth = np.array([0.5, 0.02, -0.2])
    calls = []

    def decide(level):
        calls.append(level.copy())
        return np.where(np.isnan(level), False, level > truth)

    found = measure.search(decide, np.array([0.45, -0.05, -0.05]), np.array([0.55, 0.05, 0.05]), 12, sparse=True)
    assert np.allclose(found, truth, atol=1e-4)
    assert len(calls) == 12 + 14
    assert all(np.isnan(call[:2]).all() and np.isfinite(call[2]) for call in calls[12:])
    # the widened window of 0.3 at 14 steps keeps the first window's resolution of 0.1 at 12
    assert abs(found[2] - truth[2]) < 0.1 / 2 ** 12


def test_search_gives_up_after_its_tries():
    truth = np.array([5.0])
    with pytest.raises(MeasurementError, match=r"\[1\]"):
        measure.search(lambda level: level > truth, [-0.1], [0.1], 10, tries=2)


def test_search_takes_one_as_above():
    truth = np.array([0.01])
    with pytest.raises(MeasurementError):
        measure.search(lambda level: level < truth, truth - 0.05, truth + 0.05, 10, tries=2)


@pytest.mark.parametrize("bad", [[], [np.nan], "x"])
def test_bisect_refuses_garbled_window(bad):
    with pytest.raises(MeasurementError):
        measure.bisect(lambda level: level > 0, bad, bad, 10)


def test_step_and_range_known_comparator():
    assert measure.trim_step([-0.070], [-0.001], [0.0], [0.057])[0] == pytest.approx(0.127 / 127)
    assert measure.trim_range([-0.070], [0.0], [0.057])[0] == pytest.approx(0.057)


def test_step_takes_carry_when_larger_and_range_takes_smaller_half():
    assert measure.trim_step([-0.06, -0.05], [-0.004, -0.0004], [0.0, 0.0], [0.05, 0.06]) == pytest.approx([0.004, 0.11 / 127])
    assert measure.trim_range([-0.06, -0.05], [0.0, 0.0], [0.05, 0.06]) == pytest.approx([0.05, 0.05])


def test_falling_trim_gives_negative_range():
    assert measure.trim_range([0.06], [0.0], [-0.06])[0] == pytest.approx(-0.06)
    assert measure.trim_step([0.06], [0.001], [0.0], [-0.06])[0] == pytest.approx(-0.12 / 127)


def test_step_and_range_refuse_unequal_lists():
    with pytest.raises(MeasurementError):
        measure.trim_step([0.06, 0.07], [0.001], [0.0], [-0.06])
    with pytest.raises(MeasurementError):
        measure.trim_range([0.06], [0.0, 0.1], [-0.06])


def test_offset_sigma_known_spread():
    taps = np.arange(4) * 0.025
    assert measure.offset_sigma(taps + [0.001, -0.001, 0.001, -0.001], taps) == pytest.approx(np.sqrt(4 / 3) * 1e-3)


def test_offset_sigma_refuses_unequal_lists():
    with pytest.raises(MeasurementError):
        measure.offset_sigma([0.1, 0.2, 0.3], [0.1, 0.2])


def test_dnl_picks_worst_code_either_order():
    levels = np.arange(31) * 0.025
    wide = levels.copy()
    wide[10:] += 0.01
    narrow = levels.copy()
    narrow[20:] -= 0.006
    lsb_wide = (wide[-1] - wide[0]) / 30
    lsb_narrow = (narrow[-1] - narrow[0]) / 30
    both = levels.copy()
    both[10:] += 0.01
    both[20:] -= 0.006
    assert measure.dnl(wide) == pytest.approx(0.035 / lsb_wide - 1)
    assert measure.dnl(narrow) == pytest.approx(1 - 0.019 / lsb_narrow)
    mirrored = -both[::-1]
    assert measure.dnl(both) == pytest.approx(measure.dnl(mirrored))


def test_dnl_of_ideal_ladder_is_zero():
    assert measure.dnl(0.8 + 0.025 * np.arange(1, 32)) == pytest.approx(0, abs=1e-9)


def test_dnl_refuses_falling_levels():
    with pytest.raises(MeasurementError):
        measure.dnl([3.0, 2.0, 1.0])


def test_missing_codes_and_reversals():
    codes = [0, 0, 1, 3, 2, 3, 5, 6, 7, 7]
    assert measure.missing_codes(codes, 3) == [4]
    assert measure.reversals(codes, 3) == 1
    assert measure.reversals(list(range(8)), 3) == 0
    assert measure.reversals(list(range(7, -1, -1)), 3) == 7


@pytest.mark.parametrize("bad", [[1], [0, 9], [0.5, 1.0]])
def test_codes_refuse_garbled_input(bad):
    with pytest.raises(MeasurementError):
        measure.missing_codes(bad, 3)


def test_code_from_bits_least_significant_first():
    bits = [[1.8, 0.0], [0.0, 0.0], [0.0, 1.8]]
    assert list(measure.code_from_bits(bits, 0.9)) == [1, 4]


def test_code_from_bits_refuses_unclear_level():
    with pytest.raises(MeasurementError):
        measure.code_from_bits([[0.95]], 0.9)


def test_average_power_of_known_waveform():
    period = 5e-9
    time = np.linspace(0, 10 * period, 4001)
    current = 1e-3 + 1e-3 * np.sin(2 * np.pi * time / period)
    power = measure.average_power(time, [(np.full_like(time, 1.8), current), (np.full_like(time, 0.8), np.full_like(time, 2e-4))],
                                  2 * period, 6, period)
    assert power == pytest.approx(1.8e-3 + 0.16e-3, rel=1e-3)


def test_average_power_refuses_window_outside_run():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, [(np.ones(11), np.ones(11))], 5e-9, 2, 5e-9)


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(time, values, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, 0.0, rising=False) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        measure.crossing(time, values, 2.0, 0.0)


def test_integrated_white_noise_has_half_over_t_bandwidth():
    from nevka import noise
    frequency = np.logspace(3, 13, 20001)
    window = 1e-9
    density = np.full_like(frequency, 10e-9)
    assert noise.integrated_noise(frequency, density, window) == pytest.approx(10e-9 * np.sqrt(1 / (2 * window)), rel=0.01)
    assert noise.integrated_noise(frequency, density, 2 * window) == pytest.approx(10e-9 * np.sqrt(1 / (4 * window)), rel=0.01)


def test_integrated_noise_refuses_short_spectrum():
    from nevka import noise
    with pytest.raises(MeasurementError):
        noise.integrated_noise(np.array([1e3, 1e6]), np.array([1e-9, 1e-9]), 1e-9)


def test_combined_noise_adds_in_power():
    from nevka import noise
    assert noise.combined(3e-4, 4e-4) == pytest.approx(5e-4)


def test_regeneration_recovers_time_constant():
    overdrive = np.geomspace(0.5e-3, 20e-3, 60)
    times = 1.2e-9 - 40e-12 * np.log(overdrive / 1e-3)
    tau, intercept = measure.regeneration(-overdrive, times, (1e-3, 12e-3))
    assert tau == pytest.approx(40e-12, rel=1e-6)
    assert intercept - tau * np.log(2e-3) == pytest.approx(1.2e-9 - 40e-12 * np.log(2), rel=1e-6)


def test_regeneration_refuses_rising_times_and_a_narrow_span():
    overdrive = np.geomspace(1e-3, 12e-3, 40)
    with pytest.raises(measure.MeasurementError):
        measure.regeneration(overdrive, 1e-9 + 40e-12 * np.log(overdrive), (1e-3, 12e-3))
    with pytest.raises(measure.MeasurementError):
        measure.regeneration(overdrive, 1e-9 - 40e-12 * np.log(overdrive), (5e-3, 6e-3))
    with pytest.raises(measure.MeasurementError):
        measure.regeneration(overdrive, np.ones(3), (1e-3, 12e-3))


def test_at_own_tap_interpolates_each_column():
    taps = np.array([0.8, 1.0, 1.2])
    levels = np.array([0.8, 1.2])
    values = np.array([[1.0, 10.0, 100.0], [3.0, 30.0, 300.0]])
    assert measure.at_own_tap(taps, levels, values) == pytest.approx([1.0, 20.0, 300.0])
    assert measure.at_own_tap(taps[::-1], levels, values[:, ::-1]) == pytest.approx([300.0, 20.0, 1.0])


def test_at_own_tap_refuses_extrapolation_and_bad_shapes():
    with pytest.raises(measure.MeasurementError):
        measure.at_own_tap([0.7, 1.0], [0.8, 1.2], [[0, 0], [1, 1]])
    with pytest.raises(measure.MeasurementError):
        measure.at_own_tap([0.9, 1.0], [0.8, 1.2], [[0, 0, 0], [1, 1, 1]])
    with pytest.raises(measure.MeasurementError):
        measure.at_own_tap([0.9, 1.0], [1.2, 0.8], [[0, 0], [1, 1]])
