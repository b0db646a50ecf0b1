import math
from typing import NamedTuple

import numpy as np

RECORD = 4096
ITERATIONS = 30
# relative change of the frequency at which the fit has converged
CONVERGED = 1e-12
# a coherent record's fitted frequency lies this close to its whole number of cycles
FREQUENCY_TOLERANCE = 0.01


class SineFit(NamedTuple):
    """samples = offset + amplitude cos(2 pi frequency n / N + phase), frequency in cycles per record."""

    amplitude: float
    phase: float
    offset: float
    frequency: float
    rms: float


def check_samples(samples):
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the record is not a list of numbers: {error}") from None
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError(f"the record must be a list of samples, not an array of shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not finite")
    if np.ptp(samples) == 0:
        raise ValueError("the record is constant")
    return samples


def sine_fit(samples, cycles):
    """Four-parameter fit, iterated from the three-parameter fit at the nominal cycles per record."""
    samples = check_samples(samples)
    count = samples.size
    time = np.arange(count, dtype=float)
    omega = 2 * math.pi * float(cycles) / count
    if not 0 < omega < math.pi:
        raise ValueError(f"{cycles} cycles in {count} samples is not below the Nyquist frequency")

    # three-parameter fit
    design = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones(count)])
    cosine, sine, offset = np.linalg.lstsq(design, samples, rcond=None)[0]

    # four-parameter iterations
    for _ in range(ITERATIONS):
        phase = omega * time
        design = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count),
                                  time * (sine * np.cos(phase) - cosine * np.sin(phase))])
        cosine, sine, offset, step = np.linalg.lstsq(design, samples, rcond=None)[0]
        omega += step
        if abs(step) <= CONVERGED * omega:
            break
    else:
        raise ValueError(f"the four-parameter fit did not converge in {ITERATIONS} iterations")

    phase = omega * time
    residual = samples - (cosine * np.cos(phase) + sine * np.sin(phase) + offset)
    return SineFit(amplitude=float(math.hypot(cosine, sine)), phase=float(math.atan2(-sine, cosine)),
                   offset=float(offset), frequency=float(omega * count / (2 * math.pi)),
                   rms=float(np.sqrt(np.mean(residual ** 2))))


def check_coherent(count, cycles):
    if count != RECORD:
        raise ValueError(f"the record holds {count} samples, not {RECORD}")
    if isinstance(cycles, bool) or not float(cycles).is_integer():
        raise ValueError(f"{cycles} cycles is not a whole number, so the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    return cycles


def enob(codes, cycles, full_scale=1024):
    """log2(full_scale / (sqrt(12) rms residual)) of a coherent 4096-sample record."""
    codes = check_samples(codes)
    cycles = check_coherent(codes.size, cycles)
    if not full_scale > 0:
        raise ValueError(f"a full scale of {full_scale} codes")
    if codes.min() < 0 or codes.max() > full_scale - 1:
        raise ValueError(f"the record leaves the range of codes 0 to {full_scale - 1}")
    fit = sine_fit(codes, cycles)
    if abs(fit.frequency - cycles) > FREQUENCY_TOLERANCE:
        raise ValueError(f"the fitted frequency of {fit.frequency:.4f} cycles is not the record's {cycles}")
    if fit.rms == 0:
        raise ValueError("the record fits a sine exactly, so it is not a record of codes")
    return math.log2(full_scale / (math.sqrt(12) * fit.rms))
