"""Single tones and harmonic distortion from transient samples on a non-uniform time grid."""

import numpy as np

from aafmeas import waves

SAMPLES_PER_PERIOD = 10
GRID_PER_PERIOD = 64
PERIOD_TOLERANCE = 1e-4


def tone(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over start..stop, as peak * exp(j phase).

    A signal a * cos(2 pi f t + phi) gives a * exp(j phi), with t the absolute time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be vectors of one length")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} Hz is not positive")
    waves.check_span(time, start, stop)

    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise ValueError(f"window {start:.9g} to {stop:.9g} s holds {periods:.6f} periods of {frequency:.6g} Hz, "
                         "not a whole number")

    # every gap, including those across the window edges, must be short
    # against the period, since the samples are interpolated between
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    gap = np.max(np.diff(time[first:last + 1]))
    if gap * frequency * SAMPLES_PER_PERIOD > 1:
        raise ValueError(f"window {start:.9g} to {stop:.9g} s has a gap of {gap:.3g} s, "
                         f"fewer than {SAMPLES_PER_PERIOD} samples per period of {frequency:.6g} Hz")

    points = max(GRID_PER_PERIOD * whole, 4 * (last - first))
    grid = start + (stop - start) * np.arange(points) / points
    resampled = hermite(time, values, grid)
    return 2 * np.mean(resampled * np.exp(-2j * np.pi * frequency * grid))


def thd_dbc(time, values, fundamental, start, stop, harmonics=9):
    """Power of harmonics 2..harmonics over the power of the fundamental, in dB."""
    if harmonics < 2:
        raise ValueError(f"harmonics {harmonics} leaves no harmonic to sum")
    carrier = abs(tone(time, values, fundamental, start, stop)) ** 2
    if carrier == 0:
        raise ValueError(f"no tone at {fundamental:.6g} Hz")
    distortion = sum(abs(tone(time, values, order * fundamental, start, stop)) ** 2
                     for order in range(2, harmonics + 1))
    return 10 * np.log10(distortion / carrier) if distortion > 0 else -np.inf


def hermite(time, values, points):
    """Cubic Hermite interpolation with three-point slopes, third-order accurate on uneven steps."""
    steps = np.diff(time)
    secants = np.diff(values) / steps
    slopes = np.empty_like(values)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    slopes[1:-1] = (steps[:-1] * secants[1:] + steps[1:] * secants[:-1]) / (steps[:-1] + steps[1:])

    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = steps[index]
    u = (points - time[index]) / step
    left, right = values[index], values[index + 1]
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * left + (u ** 3 - 2 * u ** 2 + u) * step * slopes[index]
            + (-2 * u ** 3 + 3 * u ** 2) * right + (u ** 3 - u ** 2) * step * slopes[index + 1])
