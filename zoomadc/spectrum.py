import math

import numpy as np

# cosine terms of the periodic windows
_WINDOW_TERMS = {
    "blackmanharris": (0.35875, 0.48829, 0.14128, 0.01168),
    "hann": (0.5, 0.5),
    "rectangular": (1.0,),
}

# main-lobe half width in bins
LOBE_BINS = {"blackmanharris": 4, "hann": 2, "rectangular": 1}


class SpectrumError(ValueError):
    pass


def window_weights(name, length):
    if name not in _WINDOW_TERMS:
        raise SpectrumError(f"unknown window {name!r}; known: {', '.join(_WINDOW_TERMS)}")
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * term * np.cos(order * phase) for order, term in enumerate(_WINDOW_TERMS[name]))


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{what} must be positive and finite, not {value!r}")
    return value


def _samples(x, what="samples", least=16):
    if x is None:
        raise SpectrumError(f"no {what}")
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"{what} are not numbers") from None
    if array.ndim != 1:
        raise SpectrumError(f"{what} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise SpectrumError(f"{what} hold {array.size} values, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise SpectrumError(f"{what} hold {np.count_nonzero(~np.isfinite(array))} values that are not finite")
    return array


def spectrum(x, fs, window="blackmanharris"):
    """One-sided power per bin of x sampled at fs.

    Bins are scaled by 2 / (N sum(w^2)), the window's noise gain, so that the bins of a sine of
    amplitude A sum to A^2/2 over its main lobe and white noise of one-sided density S sums to S times
    the width of the bins summed. A single bin of a windowed tone therefore reads below A^2/2 by the
    window's coherent gain squared over its noise gain, and a tone must be read with tone_power.
    """
    samples = _samples(x)
    rate = _positive(fs, "sample rate")
    weights = window_weights(window, samples.size)
    transform = np.fft.rfft(samples * weights)
    power = np.abs(transform) ** 2 * (2.0 / (samples.size * np.sum(weights ** 2)))

    # dc, and nyquist for an even length, have no mirror image
    power[0] /= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(samples.size, 1.0 / rate), power


def _spectrum_pair(freqs, power):
    freqs = _samples(freqs, "frequencies", least=2)
    power = _samples(power, "powers", least=2)
    if freqs.size != power.size:
        raise SpectrumError(f"{freqs.size} frequencies against {power.size} powers")
    if np.any(np.diff(freqs) <= 0):
        raise SpectrumError("frequencies do not rise")
    if np.any(power < 0):
        raise SpectrumError("negative power in a bin")
    return freqs, power


def band_power(freqs, power, f_low, f_high, exclude=(), rescale=True):
    """Power of the bins with f_low <= f < f_high, leaving out the bins inside each (f1, f2) of exclude.

    With rescale, the sum of the kept bins is scaled by the count of bins in the band over the count
    kept, which estimates the whole band's noise as if the excluded bins held the mean density of the
    others. Without it, the plain sum of the kept bins is returned.
    """
    freqs, power = _spectrum_pair(freqs, power)
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low >= f_high:
        raise SpectrumError(f"band {f_low} to {f_high} Hz is empty or not finite")
    if f_low < freqs[0] or f_high > freqs[-1] + (freqs[-1] - freqs[-2]):
        raise SpectrumError(f"band {f_low} to {f_high} Hz lies outside the spectrum")
    band = (freqs >= f_low) & (freqs < f_high)
    kept = band.copy()
    for limits in exclude:
        try:
            start, stop = (float(edge) for edge in limits)
        except (TypeError, ValueError):
            raise SpectrumError(f"an excluded range must be two frequencies, not {limits!r}") from None
        if not (math.isfinite(start) and math.isfinite(stop)) or start > stop:
            raise SpectrumError(f"excluded range {limits!r} is not a rising pair of frequencies")
        kept &= ~((freqs >= start) & (freqs <= stop))
    if not np.any(band):
        raise SpectrumError(f"no bin lies in {f_low} to {f_high} Hz")
    if not np.any(kept):
        raise SpectrumError(f"every bin in {f_low} to {f_high} Hz is excluded")
    total = float(np.sum(power[kept]))
    if rescale:
        total *= np.count_nonzero(band) / np.count_nonzero(kept)
    return total


def tone_bins(freqs, f0, half_width_bins):
    """First and last bin (inclusive) of the lobe centred on the bin nearest f0."""
    if isinstance(half_width_bins, bool) or not isinstance(half_width_bins, (int, np.integer)) or half_width_bins < 0:
        raise SpectrumError(f"half width must be a whole number of bins, not {half_width_bins!r}")
    step = freqs[1] - freqs[0]
    if not math.isfinite(f0) or f0 < freqs[0] - step / 2 or f0 > freqs[-1] + step / 2:
        raise SpectrumError(f"tone at {f0} Hz lies outside the spectrum")
    center = int(np.argmin(np.abs(freqs - f0)))
    return max(center - half_width_bins, 0), min(center + half_width_bins, freqs.size - 1)


def tone_power(freqs, power, f0, half_width_bins):
    """Power of a tone at f0, summed over the bins within half_width_bins of the bin nearest f0."""
    freqs, power = _spectrum_pair(freqs, power)
    first, last = tone_bins(freqs, f0, half_width_bins)
    return float(np.sum(power[first:last + 1]))


def inband_powers(samples, fs, band, tone_hz, window="blackmanharris", guard_bins=1):
    """Noise power in band and the power of the tone at tone_hz.

    The tone's lobe and guard bins are summed as the tone and left out of the noise, whose kept bins
    are rescaled to the whole band.
    """
    samples = _samples(samples)
    low, high = band
    freqs, power = spectrum(samples - np.mean(samples), fs, window)
    first, last = tone_bins(freqs, tone_hz, LOBE_BINS[window] + guard_bins)
    noise = band_power(freqs, power, low, high, exclude=[(freqs[first], freqs[last])])
    return noise, float(np.sum(power[first:last + 1]))


def decibels(power, reference):
    """10 log10(power / reference); dynamic range is decibels(full-scale power, noise)."""
    power = _positive(power, "power")
    reference = _positive(reference, "reference power")
    return 10 * math.log10(power / reference)
