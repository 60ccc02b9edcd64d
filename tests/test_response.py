import numpy as np
import pytest

from aafmeas import response

FREQUENCY = np.logspace(3, 8, 501)


def second_order_db(frequency, corner, q):
    s = 1j * frequency / corner
    return 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))


def corner_of(natural, q):
    """Frequency at which a second-order low-pass is exactly 3 dB down, from (1 - u)^2 + u / q^2 = 10^0.3."""
    middle = 1 / (q * q) - 2
    square = (-middle + np.sqrt(middle * middle - 4 * (1 - 10 ** 0.3))) / 2
    return natural * np.sqrt(square)


@pytest.mark.parametrize("natural, q", [(1e6, 1 / np.sqrt(2)), (1e5, 1 / np.sqrt(2)), (1e6, 0.6), (2e5, 0.9)])
def test_corner(natural, q):
    assert response.corner_hz(FREQUENCY, second_order_db(FREQUENCY, natural, q)) == pytest.approx(
        corner_of(natural, q), rel=2e-4)


def test_corner_against_the_first_point():
    gain = second_order_db(FREQUENCY, 1e6, 1 / np.sqrt(2)) - 6
    assert response.corner_hz(FREQUENCY, gain) == pytest.approx(corner_of(1e6, 1 / np.sqrt(2)), rel=2e-4)


@pytest.mark.parametrize("gain, message", [
    (np.zeros(501), "never falls"),
    (np.full(3, -1.0), "matching"),
    (np.where(FREQUENCY > 1e6, np.nan, 0.0), "finite"),
])
def test_garbled_gains_fail(gain, message):
    with pytest.raises(ValueError, match=message):
        response.corner_hz(FREQUENCY, gain)


@pytest.mark.parametrize("first, second", [(42.0, 47.0), (47.0, 42.0)])
def test_worst_attenuation(first, second):
    frequency = np.logspace(6, 8, 201)
    attenuation = np.full(frequency.size, 60.0)
    attenuation[50] = first
    attenuation[150] = second
    value, where = response.worst(frequency, attenuation)
    assert value == min(first, second)
    assert where == frequency[50 if first < second else 150]


def test_attenuation_span():
    gain = second_order_db(FREQUENCY, 1e6, 1 / np.sqrt(2))
    frequency, attenuation = response.attenuation(FREQUENCY, gain, 1e3, 1e6, 1e8)
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e8)
    assert attenuation[0] == pytest.approx(3.01, abs=0.01)
    index = np.argmin(np.abs(frequency - 30e6))
    assert attenuation[index] == pytest.approx(10 * np.log10(1 + (frequency[index] / 1e6) ** 4), abs=0.01)
    with pytest.raises(ValueError, match="fewer than two points"):
        response.attenuation(FREQUENCY, gain, 1e3, 2e8, 3e8)


def write(path, text):
    path.write_text(text)
    return path


def test_read_joins_complex_vectors(tmp_path):
    path = write(tmp_path / "a.dat", " frequency real(z) imag(z) gain\n 10 1.5 -2 3\n 100 2.5 4 5\n")
    data = response.read(path)
    assert list(data) == ["frequency", "gain", "z"]
    assert data["z"] == pytest.approx(np.array([1.5 - 2j, 2.5 + 4j]))
    assert data["gain"] == pytest.approx(np.array([3.0, 5.0]))


@pytest.mark.parametrize("text, message", [
    ("", "needs a header"),
    ("time gain\n1 2\n", "not frequency"),
    ("frequency real(z)\n1 2\n", "has no imag part"),
    ("frequency gain\n1 2 3\n", "row 2 has 3 fields"),
    ("frequency gain\n1 two\n", "not a number"),
    ("frequency gain\n1 nan\n", "finite"),
    ("frequency gain\n10 1\n1 2\n", "positive and rising"),
    ("frequency gain gain\n1 2 3\n", "distinct"),
])
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        response.read(write(tmp_path / "a.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        response.read(tmp_path / "a.dat")
