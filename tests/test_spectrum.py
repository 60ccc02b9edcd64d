import numpy as np
import pytest

from aafmeas import spectrum

F0 = 1e5


def uneven_grid(stop, samples_per_period, seed=7):
    rng = np.random.default_rng(seed)
    mean = 1 / (F0 * samples_per_period)
    steps = rng.uniform(0.3 * mean, 1.7 * mean, int(1.2 * stop / mean))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def phase_tied_grid(stop, samples_per_period):
    # steps that swell and shrink with the phase of the tone, as a simulator's step control does
    time = [0.0]
    while time[-1] < stop:
        time.append(time[-1] + (1 + 0.8 * np.sin(2 * np.pi * F0 * time[-1])) / (F0 * samples_per_period))
    return np.array(time)


def test_amplitude_and_phase():
    time = uneven_grid(60e-6, 200)
    values = 1.1 + 0.37 * np.cos(2 * np.pi * F0 * time + 0.8) + 0.2 * np.sin(2 * np.pi * 3 * F0 * time)
    fundamental = spectrum.tone(time, values, F0, 10e-6, 50e-6)
    third = spectrum.tone(time, values, 3 * F0, 10e-6, 50e-6)
    assert abs(fundamental) == pytest.approx(0.37, rel=1e-5)
    assert np.angle(fundamental) == pytest.approx(0.8, abs=1e-5)
    assert abs(third) == pytest.approx(0.2, rel=1e-5)
    assert np.angle(third) == pytest.approx(-np.pi / 2, abs=1e-5)
    assert abs(spectrum.tone(time, values, 2 * F0, 10e-6, 50e-6)) < 1e-7


def test_harmonic_levels():
    time = uneven_grid(120e-6, 300)
    levels_dbc = {2: -40, 3: -60, 5: -75}
    values = 1.1 + 0.5 * np.cos(2 * np.pi * F0 * time)
    for order, level in levels_dbc.items():
        values = values + 0.5 * 10 ** (level / 20) * np.cos(2 * np.pi * order * F0 * time + order)
    carrier = abs(spectrum.tone(time, values, F0, 10e-6, 110e-6))
    for order, level in levels_dbc.items():
        harmonic = abs(spectrum.tone(time, values, order * F0, 10e-6, 110e-6))
        assert 20 * np.log10(harmonic / carrier) == pytest.approx(level, abs=0.05)
    expected = 10 * np.log10(sum(10 ** (level / 10) for level in levels_dbc.values()))
    assert spectrum.thd_dbc(time, values, F0, 10e-6, 110e-6) == pytest.approx(expected, abs=0.01)


def test_harmonic_count():
    time = uneven_grid(40e-6, 400)
    values = np.cos(2 * np.pi * F0 * time) + 0.01 * np.cos(2 * np.pi * 10 * F0 * time)
    assert spectrum.thd_dbc(time, values, F0, 10e-6, 30e-6) < -100
    assert spectrum.thd_dbc(time, values, F0, 10e-6, 30e-6, harmonics=10) == pytest.approx(-40, abs=0.01)


def test_interpolation_adds_no_distortion():
    time = phase_tied_grid(40e-6, 200)
    values = 1.1 + 0.5 * np.cos(2 * np.pi * F0 * time + 0.3)
    assert spectrum.thd_dbc(time, values, F0, 10e-6, 30e-6) < -120


@pytest.mark.parametrize("frequency, start, stop, message", [
    (F0, 10e-6, 30.5e-6, "not a whole number"),
    (F0, 10e-6, 14e-6, "not a whole number"),
    (F0, -10e-6, 10e-6, "outside the data"),
    (F0, 40e-6, 60e-6, "outside the data"),
    (F0, 20e-6, 20e-6, "is empty"),
    (0.0, 10e-6, 30e-6, "not positive"),
    (100 * F0, 10e-6, 30e-6, "fewer than 10 samples per period"),
])
def test_bad_window_fails(frequency, start, stop, message):
    time = uneven_grid(50e-6, 200)
    with pytest.raises(ValueError, match=message):
        spectrum.tone(time, np.cos(2 * np.pi * F0 * time), frequency, start, stop)
