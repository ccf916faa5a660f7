"""RF figures of Jorna from ngspice output: gain, S11, noise figure, Edwards-Sinsky mu, tone amplitudes."""

import math
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T0 = 290.0              # noise-figure reference temperature, K
Z0 = 50.0


class MeasurementError(ValueError):
    pass


# READERS

def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with `set wr_singlescale`: one scale column, then `columns` values.

    Complex vectors take two columns (real, imaginary). Raises MeasurementError on a missing, empty or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing (the simulation wrote no data)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            if number == 1 and not rows:      # header written by `set wr_vecnames`
                continue
            raise MeasurementError(f"{path}:{number}: not a number in {line[:60]!r}")
        if len(values) != columns + 1:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns + 1}")
        if not all(math.isfinite(v) for v in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, expected at least 2")
    return np.array(rows)


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


# SMALL-SIGNAL FIGURES

def gain_db(vout, emf=1.0):
    """Voltage gain from the source's open-circuit voltage (EMF) to the loaded output."""
    return 20 * np.log10(np.abs(np.asarray(vout) / emf))


def s11_db(vin, emf=1.0):
    """S11 of the input from its voltage when driven by an EMF through Z0: S11 = 2 vin / emf - 1."""
    return 20 * np.log10(np.abs(2 * np.asarray(vin) / emf - 1))


def noise_figure_db(inoise, temperature=T0, resistance=Z0):
    """Noise figure from .noise with a noiseless source resistor (noisy=0).

    inoise is ngspice's input-referred noise density at the EMF, V/sqrt(Hz). F = 1 + S_in / (4 k T0 R), and the
    source's own noise is never subtracted from S_in as well.
    """
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0) or not np.all(np.isfinite(inoise)):
        raise MeasurementError("input noise density must be finite and not negative")
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * temperature * resistance))


def two_port(freq, port1_run, port2_run, z0=Z0):
    """S-parameters from two AC runs, each exciting one port with a 1 V EMF through z0, the other terminated in z0.

    port1_run and port2_run are (v1, v2) complex node voltages of the runs that excite port 1 and port 2.
    """
    v11, v21 = (np.asarray(x) for x in port1_run)
    v12, v22 = (np.asarray(x) for x in port2_run)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v11 - 1
    s[:, 1, 0] = 2 * v21
    s[:, 0, 1] = 2 * v12
    s[:, 1, 1] = 2 * v22 - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq), unit="hz"), s=s, z0=z0)


def check_forward(network):
    """An amplifier's forward gain exceeds its reverse gain: catches swapped ports or swapped runs."""
    s21 = np.abs(network.s[:, 1, 0])
    s12 = np.abs(network.s[:, 0, 1])
    if np.median(s21) <= np.median(s12):
        raise MeasurementError("|S21| is not above |S12|: the ports or the two runs are swapped")


def mu(network):
    """Edwards-Sinsky stability factor of the input port, one value a frequency."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


# WORST CASES

def worst(values, sense):
    """The worst of values: 'max' for a figure with an upper limit, 'min' for one with a lower limit."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick a worst from")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise MeasurementError(f"sense must be 'max' or 'min', not {sense!r}")


def window_worst(freq, values, low, high, sense):
    freq = np.asarray(freq)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than 2 points between {low:g} and {high:g} Hz")
    return worst(np.asarray(values)[inside], sense)


def at(freq, values, f):
    freq = np.asarray(freq)
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(f, freq, values))


# BALANCE

def reversals(values):
    """Steps of a sequence against its overall direction (first to last)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("a balance needs at least two codes")
    direction = np.sign(values[-1] - values[0])
    if direction == 0:
        return int(values.size - 1)
    return int(np.sum(np.sign(np.diff(values)) == -direction))


# TRANSIENT TONES

def tone_amplitude(time, value, frequency, start, stop, cubic=False):
    """Peak amplitude of one tone over [start, stop], by a DFT on a uniform resampling of the window.

    The window should hold a whole number of periods of every tone present; stop - start is checked for that of
    this tone. The resampling is linear, or with cubic=True a cubic spline through the simulator's points. A
    straight line between points h apart reads a tone of frequency f low by the factor sinc(f h)^2: 0.066 dB at
    6 GHz with 8 ps steps, 0.011 dB at 2.45 GHz; the spline's error is under 0.001 dB there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"the window holds {cycles:.4f} periods of {frequency:g} Hz, not a whole number")
    points = max(2048, int(64 * cycles))
    grid = start + (stop - start) * np.arange(points) / points
    if cubic:
        near = (time >= start - 0.5e-9) & (time <= stop + 0.5e-9)
        t, v = time[near], value[near]
        keep = np.concatenate([np.diff(t) > 0, [True]])  # one point where the simulator wrote a time twice
        sample = CubicSpline(t[keep], v[keep])(grid)
    else:
        sample = np.interp(grid, time, value)
    phasor = 2 * np.mean(sample * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(phasor))


def dbm_to_peak_emf(dbm, z0=Z0):
    """Peak EMF of a matched z0 source that delivers dbm into z0."""
    power = 1e-3 * 10 ** (dbm / 10)
    return 2 * math.sqrt(2 * power * z0)
