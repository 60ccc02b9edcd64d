"""Amplifier figures in the stability configuration, and the follower of the model fitted to them."""

from dataclasses import dataclass

import numpy as np

ZOUT_HZ = (1e6, 10e6, 30e6, 100e6)


@dataclass
class Load:
    resistance: float
    capacitance: float

    def impedance(self, frequency):
        return 1 / (1 / self.resistance + 2j * np.pi * np.asarray(frequency) * self.capacitance)


@dataclass
class Amplifier:
    a0: float
    fp1: float
    fz: float
    fp2: float
    rout_dc: float
    rout_hf: float

    def gain(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return (self.a0 * (1 + s / (2 * np.pi * self.fz))
                / ((1 + s / (2 * np.pi * self.fp1)) * (1 + s / (2 * np.pi * self.fp2))))

    def output_impedance(self, frequency):
        """Open-loop output impedance: rout_dc falling to rout_hf at the dominant pole, as in a Miller stage."""
        s = 2j * np.pi * np.asarray(frequency)
        return self.rout_hf + (self.rout_dc - self.rout_hf) / (1 + s / (2 * np.pi * self.fp1))

    def loop(self, frequency, load):
        """Loop gain broken at inn with the load on out."""
        load_z = load.impedance(frequency)
        return self.gain(frequency) * load_z / (load_z + self.output_impedance(frequency))

    def zout(self, frequency, load=None):
        """Output impedance of the follower, with the load in parallel when one is given."""
        closed = self.output_impedance(frequency) / (1 + self.gain(frequency))
        if load is None:
            return closed
        return 1 / (1 / closed + 1 / load.impedance(frequency))


def _check_sweep(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != values.shape:
        raise ValueError(f"{what}: needs matching frequency and value vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what}: holds a value that is not a finite number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what}: frequencies must be positive and rising")
    return frequency, values


def at(frequency, values, wanted):
    """Complex values at the wanted frequency, interpolated in log frequency on log magnitude and phase."""
    frequency, values = _check_sweep(frequency, values, "interpolation")
    wanted = np.asarray(wanted, dtype=float)
    if np.any(wanted < frequency[0]) or np.any(wanted > frequency[-1]):
        raise ValueError(f"{wanted} Hz lies outside the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    if np.any(values == 0):
        raise ValueError("interpolation: a value is zero")
    log_f = np.log(frequency)
    magnitude = np.interp(np.log(wanted), log_f, np.log(np.abs(values)))
    phase = np.interp(np.log(wanted), log_f, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def unity(frequency, loop):
    """First frequency at which the loop gain falls through one, and the phase margin there in degrees."""
    frequency, loop = _check_sweep(frequency, loop, "loop gain")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.4g} at {frequency[0]:.6g} Hz is not above one")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError(f"loop gain stays above one up to {frequency[-1]:.6g} Hz")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    levels = np.log(magnitude[index - 1:index + 1])
    crossing = np.exp(span[0] + (0 - levels[0]) * (span[1] - span[0]) / (levels[1] - levels[0]))
    phase = np.degrees(np.angle(at(frequency, loop, crossing)))

    # the loop gain of a follower starts at 0 deg, so its phase at unity lies between 0 and -360 deg
    margin = 180 + (phase - 360 if phase > 0 else phase)
    return float(crossing), float(margin)


def figures(loop_frequency, loop, zout_frequency, zout):
    """Figures of the stability configuration: loop gain broken at inn, output impedance with the load on."""
    loop_frequency, loop = _check_sweep(loop_frequency, loop, "loop gain")
    zout_frequency, zout = _check_sweep(zout_frequency, zout, "output impedance")
    unity_hz, margin = unity(loop_frequency, loop)
    result = {"gain_db": float(20 * np.log10(abs(loop[0]))), "gain_hz": float(loop_frequency[0]),
              "unity_hz": unity_hz, "phase_margin_deg": margin,
              "zout_low": complex(zout[0]), "zout_low_hz": float(zout_frequency[0])}
    result["zout"] = {frequency: complex(at(zout_frequency, zout, frequency)) for frequency in ZOUT_HZ}
    return result


def fit(measured, load):
    """The follower whose loop and output impedance with this load give the measured figures.

    The dc gain and dc output resistance follow from the loop gain and output impedance at the lowest
    frequency. The poles, the zero and the output resistance above the dominant pole are then fitted
    to the unity-gain frequency and phase margin (held tightly) and to the output impedance at ZOUT_HZ.
    """
    loop_dc = 10 ** (measured["gain_db"] / 20)
    closed_dc = (1 / (1 / measured["zout_low"] - 1 / load.impedance(measured["zout_low_hz"]))).real
    if not (loop_dc > 1 and 0 < closed_dc < load.resistance / loop_dc):
        raise ValueError(f"loop gain {loop_dc:.4g} and output impedance {closed_dc:.4g} Ohm at dc "
                         "describe no follower")
    a0 = loop_dc * (load.resistance + closed_dc) / (load.resistance - loop_dc * closed_dc)
    rout_dc = closed_dc * (1 + a0)

    unity_hz = measured["unity_hz"]
    target = np.radians(measured["phase_margin_deg"] - 180)
    frequencies = np.array(sorted(measured["zout"]))
    closed = np.array([1 / (1 / measured["zout"][f] - 1 / load.impedance(f)) for f in frequencies])

    def amplifier(log_values):
        fp1, fz, fp2, rout_hf = np.exp(log_values)
        return Amplifier(a0, fp1, fz, fp2, rout_dc, rout_hf)

    def residuals(log_values):
        amp = amplifier(log_values)
        loop = amp.loop(unity_hz, load)
        model = amp.zout(frequencies)
        return np.concatenate([[30 * np.log(abs(loop)), 30 * np.angle(loop * np.exp(-1j * target))],
                               np.log(np.abs(model / closed)), np.angle(model / closed)])

    # start from the best of a coarse grid, then damped Gauss-Newton in log parameters
    low = np.log([unity_hz / a0 / 100, unity_hz / 10, unity_hz / 10, 1e-3 * rout_dc])
    high = np.log([unity_hz / a0 * 100, unity_hz * 1e3, unity_hz * 1e3, rout_dc])
    closed_1m = abs(closed[0])
    starts = [np.log([unity_hz / a0, unity_hz * zero, unity_hz * pole, closed_1m * unity_hz / frequencies[0]])
              for zero in (0.5, 1, 2, 4, 16) for pole in (0.5, 1, 2, 4, 16)]
    best = min((np.clip(start, low, high) for start in starts), key=lambda start: np.sum(residuals(start) ** 2))
    values, damping = best, 1e-2
    for _ in range(300):
        error = residuals(values)
        jacobian = np.empty((error.size, values.size))
        for column in range(values.size):
            step = np.zeros(values.size)
            step[column] = 1e-7
            jacobian[:, column] = (residuals(values + step) - error) / 1e-7
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = np.clip(values + move, low, high)
        if np.sum(residuals(trial) ** 2) < np.sum(error ** 2):
            values, damping = trial, max(damping / 3, 1e-9)
            if np.max(np.abs(move)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break

    amp = amplifier(values)
    loop = amp.loop(unity_hz, load)
    if abs(np.log(abs(loop))) > 0.01 or abs(np.angle(loop * np.exp(-1j * target))) > np.radians(0.5):
        raise ValueError(f"no follower fits the unity-gain frequency {unity_hz:.6g} Hz and the phase margin "
                         f"{measured['phase_margin_deg']:.4g} deg (best {abs(loop):.4g} at "
                         f"{np.degrees(np.angle(loop)) + 180:.4g} deg)")
    if not amp.rout_hf < amp.rout_dc:
        raise ValueError(f"fitted output resistance {amp.rout_hf:.4g} Ohm is not below {amp.rout_dc:.4g} Ohm at dc")
    return amp
