import numpy as np
import pytest

from aafmeas import amplifier

LOAD = amplifier.Load(10e3, 23.2e-12)
SWEEP = np.logspace(0, 9, 451)


def measured(amp):
    return amplifier.figures(SWEEP, amp.loop(SWEEP, LOAD), SWEEP, amp.zout(SWEEP, LOAD))


def test_single_pole_loop():
    # |T| = 1 where f = p sqrt(a0^2 - 1), and the phase there is -atan(f / p)
    frequency = np.logspace(0, 9, 2001)
    loop = 1e4 / (1 + 1j * frequency / 2e3)
    unity_hz, margin = amplifier.unity(frequency, loop)
    assert unity_hz == pytest.approx(2e3 * np.sqrt(1e8 - 1), rel=1e-4)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1e8 - 1))), abs=1e-3)


def test_two_pole_loop():
    # with poles at 1 kHz and 20 MHz and a0 = 3e4 the crossing solves f^2 (1 + f^2 / 4e14) = 9e14
    frequency = np.logspace(0, 9, 2001)
    loop = 3e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 20e6))
    unity_hz, margin = amplifier.unity(frequency, loop)
    square = (-4e14 + np.sqrt(16e28 + 4 * 4e14 * 9e14)) / 2
    expected = np.sqrt(square)
    assert unity_hz == pytest.approx(expected, rel=1e-4)
    phase = np.degrees(np.arctan(expected / 1e3) + np.arctan(expected / 20e6))
    assert margin == pytest.approx(180 - phase, abs=0.01)


@pytest.mark.parametrize("known", [
    amplifier.Amplifier(a0=1.2e4, fp1=1.8e3, fz=30e6, fp2=60e6, rout_dc=8e3, rout_hf=130.0),
    amplifier.Amplifier(a0=6e3, fp1=4e3, fz=80e6, fp2=25e6, rout_dc=15e3, rout_hf=90.0),
])
def test_fit_returns_the_amplifier(known):
    fitted = amplifier.fit(measured(known), LOAD)
    for name in ("a0", "fp1", "fz", "fp2", "rout_dc", "rout_hf"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=0.01), name


def test_fit_keeps_the_load_outside():
    # the same amplifier into a heavier load gives a lower margin, yet fits to the same parameters
    known = amplifier.Amplifier(a0=1.2e4, fp1=1.8e3, fz=30e6, fp2=60e6, rout_dc=8e3, rout_hf=130.0)
    heavy = amplifier.Load(5e3, 50e-12)
    figures = amplifier.figures(SWEEP, known.loop(SWEEP, heavy), SWEEP, known.zout(SWEEP, heavy))
    assert figures["phase_margin_deg"] < measured(known)["phase_margin_deg"] - 5
    fitted = amplifier.fit(figures, heavy)
    assert fitted.rout_hf == pytest.approx(130.0, rel=0.01)
    assert fitted.fp2 == pytest.approx(60e6, rel=0.01)


def test_figures_of_the_load():
    known = amplifier.Amplifier(a0=1e4, fp1=2e3, fz=1e12, fp2=1e12, rout_dc=100.0, rout_hf=99.0)
    figures = measured(known)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(1e4 * 10e3 / 10.1e3), abs=1e-3)
    for frequency, value in figures["zout"].items():
        assert value == pytest.approx(complex(known.zout(frequency, LOAD)), rel=1e-3)


def test_interpolation():
    frequency = np.logspace(3, 7, 41)
    values = 5.0 * (1j * frequency / 1e5)
    assert amplifier.at(frequency, values, 3e5) == pytest.approx(15j, rel=1e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        amplifier.at(frequency, values, 2e7)


@pytest.mark.parametrize("loop, message", [
    (lambda f: 0.5 / (1 + 1j * f / 1e3), "not above one"),
    (lambda f: 1e4 + 0 * f, "stays above one"),
    (lambda f: np.where(f > 1e6, np.nan, 1e4 / (1 + 1j * f / 1e3)), "not a finite number"),
])
def test_garbled_loops_fail(loop, message):
    with pytest.raises(ValueError, match=message):
        amplifier.unity(SWEEP, loop(SWEEP))


def test_falling_frequencies_fail():
    with pytest.raises(ValueError, match="positive and rising"):
        amplifier.unity(SWEEP[::-1], 1e4 / (1 + 1j * SWEEP[::-1] / 1e3))


def test_fit_of_no_follower_fails():
    figures = measured(amplifier.Amplifier(a0=1.2e4, fp1=1.8e3, fz=30e6, fp2=60e6, rout_dc=8e3, rout_hf=130.0))
    figures["zout_low"] = 50.0
    with pytest.raises(ValueError, match="describe no follower"):
        amplifier.fit(figures, LOAD)
