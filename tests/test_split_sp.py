"""The model trim bench's split by S-parameters and its comparator ramps: known answers on a made-up network."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_trim  # noqa: E402

FREQ = np.array([1.74e9, 4e9, 7.065e9])


def network():
    """A made-up, nonreciprocal Y of the six ports (rfin, x, tank_p, tank_s, out, vss) at FREQ: conductances,
    capacitances, a transconductance from x to the tank nodes and from tank_p to out, and the body's from vss."""
    rng = np.random.default_rng(7)
    y = np.empty((len(FREQ), 6, 6), complex)
    for row, f in enumerate(FREQ):
        w = 2 * np.pi * f
        g = rng.uniform(1e-3, 5e-3, (6, 6))
        c = rng.uniform(10e-15, 200e-15, (6, 6))
        y[row] = -(g + 1j * w * c)
        np.fill_diagonal(y[row], 0)
        y[row] -= np.diag(y[row].sum(axis=1)) - np.diag(rng.uniform(5e-3, 2e-2, 6))
        y[row, 2, 1] += 0.04      # the cascodes' transconductance from x
        y[row, 3, 1] += 0.03
        y[row, 4, 2] += 0.02      # the follower
        y[row, 2, 5] += 0.004     # the body, from vss
    return y


def measured(y):
    """The wrdata columns of Y_1_1 to Y_6_6 that the ports see through the coupling capacitors of x, out and vss
    and the CCVS of tank_p and tank_s."""
    z = np.linalg.inv(y)
    for port in (1, 4, 5):
        z[:, port, port] += 1 / (2j * np.pi * FREQ * model_trim.COUPLING_C)
    for port in (2, 3):
        z[:, port, port] -= model_trim.TANK_Z0
    seen = np.linalg.inv(z)
    columns = [FREQ]
    for row in range(6):
        for column in range(6):
            columns += [seen[:, row, column].real, seen[:, row, column].imag]
    return np.column_stack(columns)


def direct(y, injected, held, emf, grounded=0.0):
    """The AC deck's run by nodal analysis of the port network: rfin to an EMF through 50 ohm, a current into x
    and one into vss, tank_p and tank_s held, out open. Returns (Vtp's and Vts's branch currents, v(x), v(out),
    v(rfin), v(vss))."""
    results = []
    for row in range(len(FREQ)):
        # unknowns: v(rfin), v(x), v(out), v(vss), and the currents into the network at tank_p and tank_s
        a = np.zeros((6, 6), complex)
        b = np.zeros(6, complex)
        free, hold = [0, 1, 4, 5], [2, 3]
        for k, port in enumerate(free):
            a[k, :4] = y[row, port, free]
            b[k] = -y[row, port, hold] @ np.array(held)
        a[0, 0] += 1 / 50.0
        b[0] += emf / 50.0
        b[1] += injected
        b[3] += grounded
        for k, port in enumerate(hold):
            a[4 + k, :4] = y[row, port, free]
            a[4 + k, 4 + k] = -1.0
            b[4 + k] = -y[row, port, hold] @ np.array(held)
        v = np.linalg.solve(a, b)
        results.append((-v[4], -v[5], v[1], v[2], v[0], v[3]))
    return np.array(results)


def test_ports_give_back_the_network():
    freq, y = model_trim.port_admittance(measured(network()))
    assert np.allclose(freq, FREQ)
    assert np.allclose(y, network(), rtol=1e-9, atol=1e-12)


def test_ac_runs_match_nodal_analysis():
    y = network()
    runs = model_trim.ac_runs(y)
    for name, injected, held, emf, grounded in (("split", 1.0, (0, 0), 0.0, 0.0), ("primary", 0.0, (1, 0), 0.0, 0.0),
                                                ("secondary", 0.0, (0, 1), 0.0, 0.0), ("input", 0.0, (0, 0), 1.0, 0.0),
                                                ("ground", 0.0, (0, 0), 0.0, 1.0)):
        expected = direct(y, injected, held, emf, grounded)
        for column, key in enumerate(("vtp", "vts", "x", "out", "rfin", "vss")):
            assert np.allclose(runs[name][key], expected[:, column], rtol=1e-12, atol=1e-15), (name, key)


def test_ramps_sample_the_same_values():
    """The clocks sample the +-4 mV and +-8 mV ramps at the same values, 0.25 mV apart."""
    def values(ramp):
        end = model_trim.RAMP_BEGIN_NS + 2 * ramp / model_trim.RAMP_STEP_MV * model_trim.CLOCK_NS
        edges = model_trim.CLOCK_FALL_NS + model_trim.CLOCK_NS * np.arange(200) - 0.5
        edges = edges[(edges > model_trim.RAMP_BEGIN_NS) & (edges < end)]
        level = np.interp(edges, [0, model_trim.RAMP_BEGIN_NS, end], [-ramp, -ramp, ramp])
        return set(np.round(level, 9))

    short, long = (values(ramp) for ramp in model_trim.RAMPS_MV)
    assert short < long
    assert len(short) == 2 * model_trim.RAMPS_MV[0] / model_trim.RAMP_STEP_MV
