import math

import numpy as np
import pytest

from majra.enob import RECORD, enob, sine_fit

CYCLES = 1021
TIME = np.arange(RECORD)


def sine(amplitude=460.8, cycles=CYCLES, phase=0.3, offset=511.5):
    return offset + amplitude * np.cos(2 * np.pi * cycles * TIME / RECORD + phase)


def quantised(values):
    return np.clip(np.floor(values + 0.5), 0, 1023)


def test_fit_of_an_exact_sine():
    fit = sine_fit(sine(amplitude=300.0, phase=-1.1, offset=400.0), CYCLES)
    assert fit.amplitude == pytest.approx(300.0, rel=1e-9)
    assert fit.phase == pytest.approx(-1.1, abs=1e-9)
    assert fit.offset == pytest.approx(400.0, rel=1e-9)
    assert fit.frequency == pytest.approx(CYCLES, abs=1e-9)
    assert fit.rms < 1e-8


def test_fit_finds_the_frequency():
    fit = sine_fit(sine(cycles=CYCLES + 0.004), CYCLES)
    assert fit.frequency == pytest.approx(CYCLES + 0.004, abs=1e-7)
    assert fit.rms < 1e-6


def test_ideal_ten_bit_sine():
    assert enob(quantised(sine()), CYCLES) == pytest.approx(10.0, abs=0.03)


def test_known_noise():
    sigma = 2.0
    noisy = quantised(sine() + sigma * np.random.default_rng(7).standard_normal(RECORD))
    expected = math.log2(1024 / (math.sqrt(12) * math.sqrt(1 / 12 + sigma ** 2)))
    assert expected == pytest.approx(7.19, abs=0.01)
    assert enob(noisy, CYCLES) == pytest.approx(expected, abs=0.03)


def test_half_the_amplitude_is_referred_to_the_range():
    full, half = quantised(sine(amplitude=460.8)), quantised(sine(amplitude=230.4))
    assert sine_fit(full, CYCLES).amplitude == pytest.approx(460.8, rel=1e-3)
    assert sine_fit(half, CYCLES).amplitude == pytest.approx(230.4, rel=1e-3)
    assert enob(half, CYCLES) == pytest.approx(enob(full, CYCLES), abs=0.05)


def test_full_scale_argument_counts():
    codes = quantised(sine())
    assert enob(codes, CYCLES, full_scale=2048) - enob(codes, CYCLES) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("cycles", [1024, 64, 1021.5, 0, 2049, True])
def test_cycles_that_are_not_coherent_fail(cycles):
    with pytest.raises(ValueError):
        enob(quantised(sine()), cycles)


def test_record_off_its_frequency_fails():
    with pytest.raises(ValueError):
        enob(quantised(sine(cycles=CYCLES + 0.3)), CYCLES)


@pytest.mark.parametrize("length", [RECORD - 1, 2 * RECORD])
def test_wrong_length_fails(length):
    codes = np.resize(quantised(sine()), length)
    with pytest.raises(ValueError):
        enob(codes, CYCLES)


@pytest.mark.parametrize("damage", ["nan", "inf", "empty", "constant", "range", "text", "matrix"])
def test_garbled_record_fails(damage):
    codes = quantised(sine())
    if damage == "nan":
        codes[100] = np.nan
    elif damage == "inf":
        codes[100] = np.inf
    elif damage == "empty":
        codes = np.array([])
    elif damage == "constant":
        codes = np.full(RECORD, 512.0)
    elif damage == "range":
        codes[100] = 1024
    elif damage == "text":
        codes = ["512"] * (RECORD - 1) + ["x"]
    else:
        codes = codes.reshape(64, 64)
    with pytest.raises(ValueError):
        enob(codes, CYCLES)
