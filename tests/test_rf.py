import math
import subprocess

import numpy as np
import pytest

from jorna import rf


# PAD NOISE FIGURE
# A matched attenuator of available-power loss L at a physical temperature T has F = 1 + (L - 1) T / 290 K,
# which equals L at 290 K. The 6.02 dB pad is 150 / 37.5 / 150 ohm; source and load resistors are noiseless.

PAD_DECK = """pad noise figure
.temp {celsius}
Vs src 0 dc 0 ac 1
Rs src in 50 noisy=0
R1 in 0 150
R2 in out 37.5
R3 out 0 150
Rl out 0 50 noisy=0
.control
noise v(out) Vs lin 3 1e9 6e9
setplot noise1
wrdata {data} inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("celsius", [27, -40, 85])
def test_pad_noise_figure_is_its_loss_scaled_by_temperature(tmp_path, celsius):
    data = tmp_path / "noise.txt"
    deck = tmp_path / "pad.sp"
    deck.write_text(PAD_DECK.format(celsius=celsius, data=data))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    rows = rf.read_wrdata(data, 1)
    nf = rf.noise_figure_db(rows[:, 1])
    loss = 4.0
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / rf.T0)
    assert nf == pytest.approx(np.full(3, expected), abs=0.01)
    # subtracting the source noise a second time reads 0.56 to 1.95 dB low: far outside the tolerance
    assert abs(expected - 10 * math.log10(loss - 1)) > 0.5


def test_noise_figure_rejects_garbage():
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db([-1e-9])
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db([float("nan")])


def test_noise_figure_known_value():
    # S_in equal to the source's own noise: F = 2, 3.01 dB; four times it: 6.99 dB
    source = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * rf.Z0)
    assert rf.noise_figure_db(source) == pytest.approx(3.0103, abs=1e-3)
    assert rf.noise_figure_db(2 * source) == pytest.approx(6.9897, abs=1e-3)


# GAIN AND S11

def test_gain_factor_two():
    assert rf.gain_db(2.0) == pytest.approx(6.0206, abs=1e-4)
    assert rf.gain_db(2.0, emf=2.0) == pytest.approx(0.0, abs=1e-9)
    assert rf.gain_db(1.0, emf=2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("zin", [25.0, 100.0])
def test_s11_known_loads(zin):
    vin = zin / (zin + 50.0)
    assert rf.s11_db(vin) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_s11_matched_and_sign():
    assert rf.s11_db(0.5 + 1e-9) < -100
    # a swapped sign (2 v + 1) would read +4.4 dB for a 25 ohm load
    assert rf.s11_db(1 / 3) < -9


# TWO-PORT, SWAPPED PORTS AND MU

def _runs_from_s(s):
    # node voltages of the two excitation runs (1 V EMF through 50 ohm) for a given S matrix
    return ((1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2), (s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2)


def test_pad_two_port_and_mu():
    f = np.array([1e9, 6e9])
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    net = rf.two_port(f, *_runs_from_s(s))
    assert np.allclose(net.s, s)
    assert rf.mu(net) == pytest.approx([4.0, 4.0])


def test_amplifier_mu_and_swapped_ports():
    f = np.array([1e9, 2e9, 6e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = -0.3
    s[:, 1, 0] = 8.0
    s[:, 0, 1] = 0.01
    first, second = _runs_from_s(s)
    net = rf.two_port(f, first, second)
    rf.check_forward(net)
    delta = 0.5 * -0.3 - 0.08
    expected = (1 - 0.25) / (abs(-0.3 - delta * 0.5) + 0.08)
    assert rf.mu(net) == pytest.approx(np.full(3, expected))
    with pytest.raises(rf.MeasurementError):
        rf.check_forward(rf.two_port(f, second, first))
    # an unstable case reads below 1
    s[:, 0, 1] = 0.2
    assert np.all(rf.mu(rf.two_port(f, *_runs_from_s(s))) < 1)


# WORST CASES, IN BOTH ORDERS

@pytest.mark.parametrize("values", [[-12.0, -9.0], [-9.0, -12.0]])
def test_worst_of_upper_limited(values):
    assert rf.worst(values, "max") == -9.0


@pytest.mark.parametrize("values", [[9.5, 14.0], [14.0, 9.5]])
def test_worst_of_lower_limited(values):
    assert rf.worst(values, "min") == 9.5


def test_worst_rejects_garbage():
    with pytest.raises(rf.MeasurementError):
        rf.worst([], "max")
    with pytest.raises(rf.MeasurementError):
        rf.worst([1.0, float("nan")], "max")
    with pytest.raises(rf.MeasurementError):
        rf.worst([1.0], "worst")


@pytest.mark.parametrize("order", [1, -1])
def test_window_worst_in_both_orders(order):
    f = np.linspace(2.3e9, 2.6e9, 7)
    s = np.array([-20, -15, -11, -30, -25, -14, -5.0])[::order]
    inside = (f >= 2.35e9) & (f <= 2.55e9)
    assert rf.window_worst(f, s, 2.35e9, 2.55e9, "max") == s[inside].max()


def test_at_outside_sweep_fails():
    with pytest.raises(rf.MeasurementError):
        rf.at([1e9, 2e9], [0, 1], 6e9)


# BALANCE REVERSALS

@pytest.mark.parametrize("values, count", [
    ([0, 1, 2, 3], 0), ([3, 2, 1, 0], 0), ([0, 2, 1, 3], 1), ([3, 1, 2, 0], 1), ([0, 2, 1, 0.5, 3], 2),
])
def test_reversals(values, count):
    assert rf.reversals(values) == count


# TONES

def test_two_tone_amplitudes_and_swap():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([np.linspace(0, 30e-9, 20001), rng.uniform(0, 30e-9, 3000)]))
    v = 0.1 * np.sin(2 * np.pi * 2.45e9 * t + 0.3) + 0.3 * np.cos(2 * np.pi * 6e9 * t) + 0.05
    assert rf.tone_amplitude(t, v, 2.45e9, 5e-9, 25e-9) == pytest.approx(0.1, rel=0.01)
    assert rf.tone_amplitude(t, v, 6e9, 5e-9, 25e-9) == pytest.approx(0.3, rel=0.01)
    # simulator-like steps of 8 ps: the straight line reads 6 GHz low by sinc(f h)^2, the spline does not
    coarse = np.arange(0, 30e-9, 8e-12)
    wave = 0.3 * np.cos(2 * np.pi * 6e9 * coarse + 0.2)
    linear = rf.tone_amplitude(coarse, wave, 6e9, 5e-9, 25e-9)
    assert 20 * np.log10(linear / 0.3) == pytest.approx(20 * np.log10(np.sinc(6e9 * 8e-12) ** 2), abs=0.005)
    assert rf.tone_amplitude(coarse, wave, 6e9, 5e-9, 25e-9, cubic=True) == pytest.approx(0.3, rel=1e-4)
    with pytest.raises(rf.MeasurementError):
        rf.tone_amplitude(t, v, 2.45e9, 5e-9, 24e-9)     # not a whole number of periods
    with pytest.raises(rf.MeasurementError):
        rf.tone_amplitude(t, v, 6e9, 5e-9, 45e-9)        # outside the run


def test_dbm_to_peak_emf():
    assert rf.dbm_to_peak_emf(-25) == pytest.approx(35.57e-3, rel=1e-3)
    assert rf.dbm_to_peak_emf(-19) == pytest.approx(2 * 35.57e-3, rel=3e-3)


# READERS

def test_reader_missing_and_garbled(tmp_path):
    with pytest.raises(rf.MeasurementError, match="missing"):
        rf.read_wrdata(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e9 0.5\n2e9 0.4\n3e9 garbage\n")
    with pytest.raises(rf.MeasurementError, match="not a number"):
        rf.read_wrdata(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("1e9 0.5\n2e9\n")
    with pytest.raises(rf.MeasurementError, match="columns"):
        rf.read_wrdata(short, 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(rf.MeasurementError, match="rows"):
        rf.read_wrdata(empty, 1)


def test_reader_header_and_values(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(out)\n1e9 0.5\n2e9 0.25\n")
    rows = rf.read_wrdata(good, 1)
    assert rows.shape == (2, 2) and rows[1, 1] == 0.25
