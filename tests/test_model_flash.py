import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import flash  # noqa: E402
from model.flash import FlashModelError  # noqa: E402
from model.ladder import ideal_levels  # noqa: E402

VFS = 0.4
LEVELS = ideal_levels(VFS)


def sine_fit_sinad(codes, cycles=flash.CYCLES):
    """SINAD by a least-squares sine fit at the known frequency: an independent route to the same
    figure as the spectrum's for a coherent record."""
    n = np.arange(len(codes))
    basis = np.column_stack([np.sin(2 * np.pi * cycles * n / len(codes)), np.cos(2 * np.pi * cycles * n / len(codes)),
                             np.ones(len(codes))])
    x, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ x
    return 10 * math.log10((x[0] ** 2 + x[1] ** 2) / 2 / np.mean(residual ** 2))


def test_tone_is_59_99_mhz_at_0_9_full_scale():
    assert flash.CYCLES * flash.RATE / flash.SAMPLES == pytest.approx(59.9976e6, abs=100)
    assert np.max(flash.tone(VFS)) == pytest.approx(0.9 * 0.2, rel=1e-4)


def test_ideal_4_bit_quantizer():
    # The textbook 6.02 N + 1.76 dB gives 4.0 bits against full scale (3.85 against 0.9 FS) for
    # uniform quantization noise; the coherent 983/4096 record of an exact 4-bit flash gives 24.59 dB.
    enob, sinad = flash.replay(LEVELS, 0.0, VFS)
    assert sinad == pytest.approx(24.590, abs=0.005)
    assert enob == pytest.approx(3.944, abs=0.001)
    assert (sinad - 1.76) / 6.02 == pytest.approx(3.792, abs=0.001)
    assert sinad == pytest.approx(sine_fit_sinad(flash.convert(LEVELS, 0.0, flash.tone(VFS))), abs=0.01)


def test_enob_against_full_scale():
    assert flash.enob(6.02 * 4 + 1.76 - 20 * math.log10(1 / 0.9)) == pytest.approx(4.0)
    assert flash.enob(6.02 * 4 + 1.76, amplitude=1.0) == pytest.approx(4.0)


def test_sinad_of_a_sine_with_known_noise():
    # Amplitude 1, white noise of 0.01 rms: 10 log10(0.5 / 1e-4) = 36.99 dB
    n = np.arange(flash.SAMPLES)
    codes = np.sin(2 * np.pi * flash.CYCLES * n / flash.SAMPLES) + np.random.default_rng(3).normal(0, 0.01, n.size)
    assert flash.sinad(codes) == pytest.approx(36.99, abs=0.15)


def test_codes_count_the_thresholds_below_the_input():
    assert list(flash.convert(LEVELS, 0.0, [-0.3, -0.18, -0.001, 0.001, 0.18, 0.3])) == [0, 0, 7, 8, 15, 15]


def test_threshold_errors_and_noise_lower_the_enob():
    ideal, _ = flash.replay(LEVELS, 0.0, VFS)
    shifted = LEVELS.copy()
    shifted[14] += 0.02
    assert flash.replay(shifted, 0.0, VFS)[0] < ideal - 0.05
    assert flash.replay(LEVELS, 0.01, VFS)[0] < ideal - 0.3


def test_noise_is_one_sigma_a_comparator():
    # Noise on level 15 alone, repeatable at a fixed seed
    sigma = np.zeros(15)
    sigma[14] = 0.01
    assert flash.replay(LEVELS, sigma, VFS)[0] < flash.replay(LEVELS, 0.0, VFS)[0]
    assert flash.replay(LEVELS, sigma, VFS, seed=1)[0] == flash.replay(LEVELS, sigma, VFS, seed=1)[0]


def test_spectrum_puts_the_tone_at_its_bin_at_0_9_full_scale():
    f, db = flash.spectrum(LEVELS, 0.0, VFS)
    assert f[flash.CYCLES] == pytest.approx(59.9976e6, abs=100)
    assert int(np.argmax(db[1:])) + 1 == flash.CYCLES
    assert db[flash.CYCLES] == pytest.approx(20 * math.log10(0.9), abs=0.1)


def test_spectrum_of_a_full_scale_code_tone_is_0_db():
    n = np.arange(flash.SAMPLES)
    f, db = flash.spectrum_db(7.5 + 8 * np.sin(2 * np.pi * 100 * n / flash.SAMPLES))
    assert db[100] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("thresholds", [LEVELS[:14], np.append(LEVELS[:14], np.nan)])
def test_missing_or_garbled_thresholds_fail(thresholds):
    with pytest.raises(FlashModelError, match="15 finite thresholds"):
        flash.replay(thresholds, 0.0, VFS)


@pytest.mark.parametrize("sigma", [-1e-3, np.nan])
def test_garbled_sigma_fails(sigma):
    with pytest.raises(FlashModelError, match="sigma"):
        flash.replay(LEVELS, sigma, VFS)


def test_a_record_without_the_tone_fails():
    with pytest.raises(FlashModelError, match="no tone"):
        flash.sinad(np.full(flash.SAMPLES, 7.0))
