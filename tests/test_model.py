import dataclasses
import json

import numpy as np
import pytest

import model
from model import calibration, converter, spectrum, trim
from model.parameters import ParameterError, ideal_taps

LSB = 0.025
SAMPLES = 4096
PERIODS = 2039
IDEAL_SNDR = 6.02 * 5 + 1.76 - 1


def ideal(**changes):
    """A converter without errors; the trim step is tiny and the latch resolves everything but a tie."""
    zeros = np.zeros(31)
    values = dict(fclk=200e6, vrefn=0.8, vrefp=1.6, vdd=1.8, taps=ideal_taps(0.8, 1.6), tm_offsets=zeros,
                  veff=np.full(31, 1e-4), unit_cap=0.3e-15, load_cap=90e-15, shifts=zeros, noise=zeros,
                  aperture=zeros, tau_latch=20e-12, resolve_time=2e-9, preamp_gain=5.0)
    values.update(changes)
    return model.Parameters(**values)


def tone_codes(parameters, levels=None, seed=0):
    tone = converter.coherent_tone(parameters, SAMPLES, PERIODS)
    levels = parameters.taps if levels is None else levels
    return converter.convert(tone, levels, parameters, SAMPLES, np.random.default_rng(seed))


def second_harmonic_dbc(codes):
    bins = spectrum.power(codes)
    alias = min(2 * PERIODS % SAMPLES, SAMPLES - 2 * PERIODS % SAMPLES)
    return 10 * np.log10(bins[alias] / bins[PERIODS]) if bins[alias] > 0 else -np.inf


def bottom_to_top_steps():
    return trim.step(np.linspace(0.33, 0.6, 31), 0.3e-15, 90e-15)


# trim relation

def test_trim_step_known_case():
    assert trim.step(0.6, 0.3e-15, 90e-15) == pytest.approx(2.0e-3, rel=1e-9)
    assert trim.step(0.33, 0.3e-15, 90e-15) == pytest.approx(1.1e-3, rel=1e-9)


def test_level_rises_with_code():
    step = trim.step(0.6, 0.3e-15, 90e-15)
    assert trim.offset(1e-3, step, 64) == pytest.approx(1e-3)
    assert trim.offset(1e-3, step, 65) - trim.offset(1e-3, step, 64) == pytest.approx(2.0e-3)
    assert trim.offset(0.0, step, 0) == pytest.approx(-128e-3)
    assert trim.offset(0.0, step, 127) == pytest.approx(126e-3)


# converter

def test_ideal_converter_sndr():
    codes = tone_codes(ideal())
    assert spectrum.sndr(codes, PERIODS) == pytest.approx(IDEAL_SNDR, abs=0.3)


def test_ideal_converter_through_figures():
    figures = model.figures(ideal())
    assert figures.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert figures.sndr_draws.shape == figures.sfdr_draws.shape == (20,)
    assert figures.codes.shape == (20, 31)


def test_slow_ramp_gives_every_code_once_in_order():
    parameters = ideal()
    per_code = 16
    samples = 34 * per_code
    slope = LSB / per_code * parameters.fclk

    def ramp(time):
        return parameters.vrefn - LSB + 0.3 * LSB / per_code + slope * time

    codes = converter.convert(ramp, parameters.taps, parameters, samples, np.random.default_rng(0))
    assert np.all(np.diff(codes) >= 0)
    assert np.array_equal(np.unique(codes), np.arange(32))
    assert np.all(np.bincount(codes)[1:31] == per_code)


def test_later_sampling_reads_later_input():
    parameters = ideal()
    slope = LSB / 1e-9

    def ramp(time):
        return parameters.vrefn + 0.5 * LSB + slope * time

    early = converter.convert(ramp, parameters.taps, parameters, 6, np.random.default_rng(0))
    late = converter.convert(ramp, parameters.taps, dataclasses.replace(parameters, aperture=np.full(31, 1e-9)), 6,
                             np.random.default_rng(0))
    assert early.tolist() == [0, 5, 10, 15, 20, 25]
    assert late.tolist() == [1, 6, 11, 16, 21, 26]


def test_aperture_spread_gives_second_harmonic():
    spread = 60e-12 * np.arange(31) / 30
    codes = tone_codes(ideal(aperture=spread))
    assert second_harmonic_dbc(codes) == pytest.approx(-41, abs=2)


def test_equal_aperture_gives_no_second_harmonic():
    codes = tone_codes(ideal(aperture=np.full(31, 150e-12)))
    assert second_harmonic_dbc(codes) < -80


def test_noise_adds_to_quantization():
    noise = 0.25 * LSB
    figures = model.figures(ideal(noise=np.full(31, noise)))
    expected = spectrum.sndr(tone_codes(ideal()), PERIODS) - 10 * np.log10(1 + noise ** 2 / (LSB ** 2 / 12))
    assert figures.sndr_db == pytest.approx(expected, abs=0.3)


def test_figures_calibrate_each_draw():
    offsets = np.random.default_rng(3).normal(0, 10e-3, 31)
    trimmed = model.figures(ideal(tm_offsets=offsets, veff=np.full(31, 0.33)), draws=5)
    untrimmed = model.figures(ideal(tm_offsets=offsets, veff=np.full(31, 1e-4)), draws=5)
    assert trimmed.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert untrimmed.sndr_db < IDEAL_SNDR - 2
    assert np.all(np.abs(trimmed.codes - 64) < 40)


def test_ladder_error_stays_after_trim():
    taps = ideal_taps(0.8, 1.6) + np.resize([6e-3, -6e-3], 31)
    figures = model.figures(ideal(taps=taps, veff=np.full(31, 0.33)), draws=3)
    assert figures.sndr_db < IDEAL_SNDR - 1


def test_shifts_reach_the_conversion():
    shifts = np.random.default_rng(4).normal(0, 6e-3, 31)
    figures = model.figures(ideal(shifts=shifts), draws=3)
    assert figures.sndr_db < IDEAL_SNDR - 1


def test_draws_calibrate_with_noise_and_report_the_median():
    steps = bottom_to_top_steps()
    parameters = ideal(tm_offsets=np.linspace(-3e-3, 13e-3, 31), veff=np.linspace(0.33, 0.6, 31),
                       noise=np.full(31, 1e-3))
    figures = model.figures(parameters)
    clean = calibration.calibrate(figures.offsets, steps, lambda overdrive: overdrive > 0)
    assert np.mean(figures.offsets) == pytest.approx(5e-3, abs=1e-3)
    assert np.std(figures.offsets, ddof=1) == pytest.approx(np.std(parameters.tm_offsets, ddof=1), rel=0.1)
    assert 20 <= np.sum(figures.codes != clean) <= 300
    assert np.ptp(figures.sndr_draws) > 0.1
    assert figures.sndr_db == np.median(figures.sndr_draws)
    assert figures.sfdr_db == np.median(figures.sfdr_draws)


def test_figures_repeat_with_fixed_seeds():
    parameters = ideal(tm_offsets=np.linspace(-8e-3, 8e-3, 31), veff=np.full(31, 0.5), noise=np.full(31, 0.5e-3))
    first, second = model.figures(parameters, draws=3), model.figures(parameters, draws=3)
    assert np.array_equal(first.sndr_draws, second.sndr_draws)
    assert np.array_equal(first.codes, second.codes)


@pytest.mark.parametrize("draws, samples, periods", [(0, 4096, 2039), (20, 2048, 1019), (20, 4096, 2048),
                                                     (20, 4096, 2049), (20, 4096, 2041.5)])
def test_figures_refuse_a_bad_record(draws, samples, periods):
    with pytest.raises(ValueError):
        model.figures(ideal(), draws=draws, samples=samples, periods=periods)


# calibration

def test_calibration_without_noise_ends_just_below_tap():
    steps = bottom_to_top_steps()
    offsets = np.linspace(-60e-3, 60e-3, 31) + 0.137e-3
    codes = calibration.calibrate(offsets, steps, lambda overdrive: overdrive > 0)
    residual = trim.offset(offsets, steps, codes)
    assert np.all(residual < 0)
    assert np.all(residual >= -steps)


def test_calibration_known_code():
    step = trim.step(0.6, 0.3e-15, 90e-15)
    codes = calibration.calibrate(np.array([20.5e-3, -20.5e-3, 0.0]), step, lambda overdrive: overdrive > 0)
    assert codes.tolist() == [53, 74, 63]


def test_calibration_out_of_range_saturates():
    step = 1e-3
    codes = calibration.calibrate(np.array([80e-3, -80e-3, 64.5e-3, -63.5e-3]), step, lambda overdrive: overdrive > 0)
    assert codes.tolist() == [0, 127, 0, 127]


@pytest.mark.parametrize("ones, code", [(5, 127), (4, 0), (8, 127), (0, 0)])
def test_calibration_keeps_bit_on_five_of_eight(ones, code):
    calls = []

    def decide(overdrive):
        calls.append(1)
        return np.full(overdrive.shape, (len(calls) - 1) % 8 < ones)

    assert calibration.calibrate(np.zeros(2), 1e-3, decide).tolist() == [code, code]
    assert len(calls) == 7 * 8


def test_calibration_noise_moves_codes_one_step_at_most():
    steps = bottom_to_top_steps()
    offsets = np.random.default_rng(7).normal(0, 7e-3, (200, 31))
    clean = calibration.calibrate(offsets, steps, lambda overdrive: overdrive > 0, decisions=1, majority=1)
    rng = np.random.default_rng(11)
    noisy = calibration.calibrate(offsets, steps, lambda overdrive: converter.decide(overdrive, 0.45e-3, 0.0, rng))
    moved = noisy - clean

    # 6,200 codes: none beyond one step; a tie of four ones drops the bit, so more codes end low than high
    assert np.sum(np.abs(moved) > 1) == 0
    assert 150 <= np.sum(moved == 1) <= 300
    assert 400 <= np.sum(moved == -1) <= 600


# encoder

def thermometer(*ones):
    bits = np.zeros(31, dtype=bool)
    bits[[position - 1 for position in ones]] = True
    return bits


@pytest.mark.parametrize("count", [0, 1, 2, 16, 30, 31])
def test_encoder_counts_clean_thermometer(count):
    assert converter.encode(thermometer(*range(1, count + 1))) == count


def test_encoder_fills_a_single_bubble():
    assert converter.encode(thermometer(1, 2, 3, 4, 6)) == 5
    assert converter.encode(thermometer(1, 2, 3, 6)) == 3
    assert converter.encode(thermometer(2, 3, 4)) == 4
    assert converter.encode(thermometer(31)) == 0


def test_encoder_ors_tops_that_survive():
    assert converter.encode(thermometer(1, 2, 5, 6)) == 2 | 6


def test_encoder_takes_words_along_last_axis():
    words = np.array([thermometer(*range(1, count + 1)) for count in (3, 17, 31)])
    assert converter.encode(words).tolist() == [3, 17, 31]
    with pytest.raises(ValueError):
        converter.encode(np.zeros(30, dtype=bool))


# metastability

def test_unresolved_window_known_case():
    assert converter.unresolved_window(1.8, 50e-12, 0.5e-9, 5.0) == pytest.approx(1.8 * np.exp(-10) / 5)


def test_tie_reads_random_and_far_input_never():
    window = converter.unresolved_window(1.8, 50e-12, 0.5e-9, 5.0)
    rng = np.random.default_rng(5)
    assert 900 <= converter.decide(np.zeros(2000), 0.0, window, rng).sum() <= 1100
    assert 900 <= converter.decide(np.full(2000, 0.9 * window), 0.0, window, rng).sum() <= 1100
    assert converter.decide(np.full(2000, 1.1 * window), 0.0, window, rng).all()
    assert not converter.decide(np.full(2000, -1.1 * window), 0.0, window, rng).any()


def test_input_on_a_level_flickers_in_the_converter():
    parameters = ideal(tau_latch=50e-12, resolve_time=0.5e-9)
    steady = converter.convert(lambda time: parameters.taps[9] + 0 * time, parameters.taps, parameters, 400,
                               np.random.default_rng(2))
    away = converter.convert(lambda time: parameters.taps[9] + 1e-3 + 0 * time, parameters.taps, parameters, 400,
                             np.random.default_rng(2))
    assert set(steady.tolist()) == {9, 10}
    assert 150 <= np.sum(steady == 10) <= 250
    assert set(away.tolist()) == {10}


# prediction of the measured sample

def test_predict_levels_hand_case():
    offsets = np.zeros(31)
    offsets[0], offsets[30] = 20.5e-3, -20.5e-3
    given = np.zeros(31)
    given[0] = 1e-3
    taps = ideal_taps(0.8, 1.6)
    taps[15] += 3e-3
    parameters = ideal(taps=taps, tm_offsets=offsets, veff=np.full(31, 0.6), shifts=np.full(31, 5e-3))
    prediction = model.predict_levels(parameters, given)

    assert prediction.codes[0] == 53 and prediction.codes[30] == 74 and np.all(prediction.codes[1:30] == 63)
    assert prediction.levels[0] == pytest.approx(taps[0] - 1.5e-3 + 1e-3, abs=1e-9)
    assert prediction.levels[30] == pytest.approx(taps[30] - 0.5e-3, abs=1e-9)
    assert prediction.levels[1:30] == pytest.approx(taps[1:30] - 2e-3, abs=1e-9)


def test_predict_levels_refuses_garbled_shifts():
    with pytest.raises(ValueError):
        model.predict_levels(ideal(), np.zeros(30))
    with pytest.raises(ValueError):
        model.predict_levels(ideal(), [np.nan] * 31)


# parameters

def document():
    return ideal(tm_offsets=np.linspace(-5e-3, 5e-3, 31), aperture=np.linspace(-20e-12, 40e-12, 31)).to_json()


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    original = model.Parameters(**document())
    model.save(original, path)
    loaded = model.load(path)
    for name, value in original.to_json().items():
        assert np.array_equal(getattr(loaded, name), value)


@pytest.mark.parametrize("change, message", [
    (lambda fields: fields.pop("noise"), "missing fields: noise"),
    (lambda fields: fields.update(veff=fields["veff"][:30]), "veff must have 31"),
    (lambda fields: fields["aperture"].__setitem__(4, float("nan")), r"aperture is not finite at positions \[5\]"),
    (lambda fields: fields.update(load_cap=0.0), "load_cap must be positive"),
    (lambda fields: fields.update(tau_latch=-1e-12), "tau_latch must be positive"),
    (lambda fields: fields.update(fclk=float("nan")), "fclk must be finite"),
    (lambda fields: fields["noise"].__setitem__(0, -1e-4), "noise must not be negative"),
    (lambda fields: fields.update(vrefp=0.7), "vrefp must lie above vrefn"),
    (lambda fields: fields["taps"].reverse(), "taps must rise"),
    (lambda fields: fields.update(offsets=fields["tm_offsets"]), "unknown fields: offsets"),
    (lambda fields: fields.update(unit_cap="0.3f"), "unit_cap must be a number"),
])
def test_parameters_refuse_bad_field(tmp_path, change, message):
    fields = document()
    change(fields)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(ParameterError, match=message):
        model.load(path)


def test_parameters_refuse_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"fclk": 2e8,')
    with pytest.raises(ParameterError):
        model.load(path)
    path.write_text("[1, 2]")
    with pytest.raises(ParameterError):
        model.load(path)
    with pytest.raises(FileNotFoundError):
        model.load(tmp_path / "absent.json")


# spectrum

def record(*components):
    """Sum of (bin, amplitude, phase) cosines over the test record."""
    n = np.arange(SAMPLES)
    return sum(amplitude * np.cos(2 * np.pi * index * n / SAMPLES + phase) for index, amplitude, phase in components)


def test_power_adds_up_to_mean_square():
    signal = record((301, 1.0, 0.0), (40, 0.01, 0.2), (SAMPLES // 2, 0.015, 0.0)) + 3.0
    bins = spectrum.power(signal)
    assert bins.sum() == pytest.approx(np.mean(signal ** 2), rel=1e-9)
    assert bins[0] == pytest.approx(9.0) and bins[301] == pytest.approx(0.5) and bins[-1] == pytest.approx(0.015 ** 2)


def test_sfdr_known_second_harmonic():
    signal = record((PERIODS, 1.0, 0.3), (SAMPLES - 2 * PERIODS, 10 ** (-50 / 20), 1.1))
    assert spectrum.sfdr(signal, PERIODS) == pytest.approx(50, abs=0.1)
    assert spectrum.sfdr(signal + 7.0, PERIODS) == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("first, second", [(-50, -60), (-60, -50)])
def test_sfdr_takes_largest_spur_either_order(first, second):
    signal = record((301, 1.0, 0.0), (40, 10 ** (first / 20), 0.2), (1500, 10 ** (second / 20), 0.7))
    assert spectrum.sfdr(signal, 301) == pytest.approx(50, abs=0.1)


def test_sndr_adds_every_bin_but_dc_nyquist_once():
    spurs = [(40, 0.01, 0.2), (1500, 0.02, 0.7)]
    nyquist = 0.015
    signal = record((301, 1.0, 0.0), *spurs, (SAMPLES // 2, nyquist, 0.0)) + 3.0
    error = sum(amplitude ** 2 / 2 for _, amplitude, _ in spurs) + nyquist ** 2
    assert spectrum.sndr(signal, 301) == pytest.approx(10 * np.log10(0.5 / error), abs=0.01)
    assert spectrum.sfdr(signal, 301) == pytest.approx(10 * np.log10(0.5 / nyquist ** 2), abs=0.01)


@pytest.mark.parametrize("signal, index", [
    (np.full(SAMPLES, np.nan), 301),
    (np.ones((64, 64)), 3),
    ([1.0, 2.0], 1),
    (record((301, 1.0, 0.0), (40, 0.01, 0.0)), 0),
    (record((301, 1.0, 0.0), (40, 0.01, 0.0)), SAMPLES // 2),
    (record((301, 1.0, 0.0), (40, 0.01, 0.0)), 301.0),
    (np.zeros(SAMPLES), 301),
])
def test_spectrum_refuses_garbled_record(signal, index):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(signal, index)
