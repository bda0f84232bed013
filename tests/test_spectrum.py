import math

import numpy as np
import pytest

from zoomadc import spectrum
from zoomadc.spectrum import SpectrumError

RATE = 1.0e6
LENGTH = 2 ** 16
STEP = RATE / LENGTH


def record(tones, density, seed=7):
    """Sines of (amplitude, frequency) in white noise of one-sided density V^2/Hz."""
    time = np.arange(LENGTH) / RATE
    rng = np.random.default_rng(seed)
    x = rng.normal(0.0, math.sqrt(density * RATE / 2), LENGTH)
    for amplitude, frequency in tones:
        x += amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    return x


# tone of known amplitude in known noise
@pytest.mark.parametrize("window", ["blackmanharris", "hann"])
def test_tone_and_noise_read_their_known_powers(window):
    density = 1e-9
    x = record([(0.5, 123.4 * STEP)], density)
    freqs, power = spectrum.spectrum(x, RATE, window)
    assert spectrum.tone_power(freqs, power, 123.4 * STEP, 6) == pytest.approx(0.125, rel=0.01)
    band = spectrum.band_power(freqs, power, 200e3, 400e3)
    assert band == pytest.approx(density * 200e3, rel=0.04)


def test_single_bin_of_a_tone_is_not_its_power():
    x = record([(1.0, 1000 * STEP)], 0.0)
    freqs, power = spectrum.spectrum(x, RATE)
    weights = spectrum.window_weights("blackmanharris", LENGTH)
    coherent = np.sum(weights) ** 2 / (LENGTH * np.sum(weights ** 2))
    assert power[1000] == pytest.approx(0.5 * coherent, rel=1e-6)
    assert spectrum.tone_power(freqs, power, 1000 * STEP, 4) == pytest.approx(0.5, rel=1e-4)


def test_rectangular_window_on_a_bin_centre():
    x = record([(2.0, 500 * STEP)], 0.0)
    freqs, power = spectrum.spectrum(x, RATE, "rectangular")
    assert power[500] == pytest.approx(2.0, rel=1e-9)
    assert spectrum.tone_power(freqs, power, 500 * STEP, 0) == pytest.approx(2.0, rel=1e-9)


def test_dc_is_not_doubled():
    freqs, power = spectrum.spectrum(np.full(1024, 0.5), RATE, "rectangular")
    assert power[0] == pytest.approx(0.25, rel=1e-12)
    assert np.sum(power[1:]) < 1e-20


# unequal tones in both orders
@pytest.mark.parametrize("first, second", [(1.0, 1e-3), (1e-3, 1.0)])
def test_each_tone_reads_its_own_amplitude(first, second):
    low, high = 2000.3 * STEP, 2100.6 * STEP
    x = record([(first, low), (second, high)], 1e-14)
    freqs, power = spectrum.spectrum(x, RATE)
    assert spectrum.tone_power(freqs, power, low, 5) == pytest.approx(first ** 2 / 2, rel=0.01)
    assert spectrum.tone_power(freqs, power, high, 5) == pytest.approx(second ** 2 / 2, rel=0.01)


# excluded ranges and rescaling
def test_excluded_tone_leaves_the_noise_of_the_whole_band():
    density = 1e-9
    tone = 300.2 * STEP
    x = record([(1.0, tone)], density)
    freqs, power = spectrum.spectrum(x, RATE)
    low, high = 200 * STEP, 400 * STEP
    exclude = [(tone - 6 * STEP, tone + 6 * STEP)]
    assert spectrum.band_power(freqs, power, low, high) > 0.4
    rescaled = spectrum.band_power(freqs, power, low, high, exclude=exclude)
    assert rescaled == pytest.approx(density * 200 * STEP, rel=0.25)
    plain = spectrum.band_power(freqs, power, low, high, exclude=exclude, rescale=False)
    # bins 295 to 306 are left out
    assert plain == pytest.approx(rescaled * (200 - 12) / 200, rel=1e-9)


def test_band_counts_its_bins_half_open():
    freqs = np.arange(10.0)
    power = np.ones(10)
    assert spectrum.band_power(freqs, power, 2, 5) == 3
    assert spectrum.band_power(freqs, power, 2, 5, exclude=[(3, 3)], rescale=False) == 2
    assert spectrum.band_power(freqs, power, 2, 5, exclude=[(3, 3)]) == pytest.approx(3)


# in-band noise and tone
def test_inband_noise_and_tone_of_a_small_tone_in_known_noise():
    density = 1e-12
    tone = 1e-3
    x = record([(tone, 400.4 * STEP)], density) + 16.0
    band = (300 * STEP, 10300 * STEP)
    noise, power = spectrum.inband_powers(x, RATE, band, 400.4 * STEP)
    assert noise == pytest.approx(density * 10000 * STEP, rel=0.05)
    assert power == pytest.approx(tone ** 2 / 2, rel=0.05)


def test_inband_noise_doubles_with_twice_the_density():
    band = (300 * STEP, 500 * STEP)
    quiet, _ = spectrum.inband_powers(record([(1e-3, 400 * STEP)], 1e-12), RATE, band, 400 * STEP)
    loud, _ = spectrum.inband_powers(record([(1e-3, 400 * STEP)], 2e-12), RATE, band, 400 * STEP)
    assert loud / quiet == pytest.approx(2.0, rel=0.15)


# a second tone beyond the lobe and guard bins counts as noise, and in turn
def test_tone_lobe_and_guard_are_left_out_of_the_noise():
    band = (300 * STEP, 500 * STEP)
    x = record([(1e-3, 400 * STEP), (1e-4, 410 * STEP)], 1e-14)
    rescale = 200 / 189
    noise, power = spectrum.inband_powers(x, RATE, band, 400 * STEP)
    assert power == pytest.approx(0.5e-6, rel=0.01)
    assert noise == pytest.approx(0.5e-8 * rescale, rel=0.02)
    noise, power = spectrum.inband_powers(x, RATE, band, 410 * STEP)
    assert power == pytest.approx(0.5e-8, rel=0.01)
    assert noise == pytest.approx(0.5e-6 * rescale, rel=0.02)


def test_decibels_both_ways():
    assert spectrum.decibels(0.32, 3.2e-12) == pytest.approx(110.0)
    assert spectrum.decibels(3.2e-12, 0.32) == pytest.approx(-110.0)
    for power, reference in [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0)]:
        with pytest.raises(SpectrumError):
            spectrum.decibels(power, reference)


# missing or garbled input
@pytest.mark.parametrize("samples", [None, [], [1.0] * 8, [[1.0] * 32] * 2, ["a"] * 32,
                                     [1.0] * 31 + [float("nan")], [1.0] * 31 + [float("inf")]])
def test_bad_samples_fail(samples):
    with pytest.raises(SpectrumError):
        spectrum.spectrum(samples, RATE)


@pytest.mark.parametrize("rate", [0, -1e6, float("nan"), "fast", None])
def test_bad_rate_fails(rate):
    with pytest.raises(SpectrumError):
        spectrum.spectrum(np.zeros(64), rate)


def test_unknown_window_fails():
    with pytest.raises(SpectrumError):
        spectrum.spectrum(np.zeros(64), RATE, "blackman-harris")


def test_garbled_spectrum_fails():
    freqs = np.arange(10.0)
    power = np.ones(10)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs[:9], power, 2, 5)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs[::-1], power, 2, 5)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, -power, 2, 5)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, power, 5, 2)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, power, 2, 50)
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, power, 2, 5, exclude=[(1, 6)])
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, power, 2, 5, exclude=[(4, 3)])
    with pytest.raises(SpectrumError):
        spectrum.band_power(freqs, power, 2, 5, exclude=[3])
    with pytest.raises(SpectrumError):
        spectrum.tone_power(freqs, power, 20, 1)
    with pytest.raises(SpectrumError):
        spectrum.tone_power(freqs, power, 3, -1)
    with pytest.raises(SpectrumError):
        spectrum.tone_power(freqs, power, 3, 1.5)
