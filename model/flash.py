import math

import numpy as np

SAMPLES = 4096
CYCLES = 983            # coprime with SAMPLES: every sample falls on a new phase of the tone
RATE = 250e6
AMPLITUDE = 0.9         # of full scale
SEED = 983
BITS = 4


class FlashModelError(ValueError):
    """The flash replay cannot run from what it was given."""


def tone(vfs, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """The coherent test tone at the sampling instants: amplitude times vfs / 2, differential."""
    n = np.arange(samples)
    return amplitude * vfs / 2 * np.sin(2 * np.pi * cycles * n / samples)


def convert(thresholds, sigma, inputs, seed=SEED):
    """Codes of the flash: the number of comparators whose input, with its own noise draw, lies
    above its threshold. sigma is the input-referred rms noise, one for all or one a comparator."""
    thresholds = np.asarray(thresholds, dtype=float)
    sigma = np.broadcast_to(np.asarray(sigma, dtype=float), thresholds.shape)
    inputs = np.asarray(inputs, dtype=float)
    if thresholds.shape != (2 ** BITS - 1,) or not np.all(np.isfinite(thresholds)):
        raise FlashModelError(f"flash: {2 ** BITS - 1} finite thresholds are needed, got {thresholds.shape} values")
    if not np.all(np.isfinite(sigma)) or np.any(sigma < 0):
        raise FlashModelError(f"flash: the noise sigma must be finite and >= 0, got {sigma!r}")
    if inputs.ndim != 1 or not inputs.size or not np.all(np.isfinite(inputs)):
        raise FlashModelError("flash: the input is no finite series")
    noise = np.random.default_rng(seed).normal(size=(inputs.size, thresholds.size)) * sigma
    return np.sum(inputs[:, None] + noise > thresholds, axis=1)


def power_spectrum(codes):
    """One-sided power of each bin 0..N/2 of a record of codes, no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or codes.size % 2 or not np.all(np.isfinite(codes)):
        raise FlashModelError("flash: a spectrum needs an even record of finite codes")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    return power


def sinad(codes, cycles=CYCLES):
    """Signal over noise and distortion in dB: the tone's bin against every other bin but DC."""
    power = power_spectrum(codes)
    if not 0 < cycles < power.size - 1:
        raise FlashModelError(f"flash: the tone's bin {cycles} lies outside the spectrum")
    rest = np.sum(power[1:]) - power[cycles]
    if power[cycles] <= 0:
        raise FlashModelError(f"flash: the record holds no tone at bin {cycles}")
    if rest <= 0:
        raise FlashModelError("flash: the record holds no noise or distortion at all, so SINAD is unbounded")
    return 10 * math.log10(power[cycles] / rest)


def enob(sinad_db, amplitude=AMPLITUDE):
    """ENOB against full scale: (SINAD + 20 log10(1 / amplitude) - 1.76) / 6.02."""
    return (sinad_db + 20 * math.log10(1 / amplitude) - 1.76) / 6.02


def replay(thresholds, sigma, vfs, seed=SEED):
    """The tone through the flash with these thresholds and this noise: (enob_bits, sinad_db)."""
    if not vfs > 0:
        raise FlashModelError(f"flash: the full scale must be positive, got {vfs!r}")
    s = sinad(convert(thresholds, sigma, tone(vfs), seed))
    return enob(s), s


def spectrum(thresholds, sigma, vfs, seed=SEED):
    """Frequencies (Hz) and the output spectrum of the replay in dB against a full-scale tone, for
    a plot."""
    return spectrum_db(convert(thresholds, sigma, tone(vfs), seed))


def spectrum_db(codes):
    """Frequencies (Hz) and each bin's power in dB against a tone of half the code span."""
    power = power_spectrum(codes)
    full_scale = (2 ** BITS / 2) ** 2 * len(codes) ** 2 / 2
    with np.errstate(divide="ignore"):
        return np.arange(power.size) * RATE / len(codes), 10 * np.log10(power / full_scale)
