import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorna import rf

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line)}


def write(path, freq, *vectors):
    columns = [freq]
    for v in vectors:
        columns += [np.real(v), np.imag(v)]
    np.savetxt(path, np.column_stack(columns))


# SWEEP: G6 falls 0.5 dB a code, G2.45 fixed; one code has a poor 6 GHz match

def sweep_case(folder, bump=None):
    f = np.linspace(1e9, 8e9, 281)
    for code in range(32):
        g6 = 10 ** ((18 - 0.5 * code) / 20)
        g2 = 10 ** (20 / 20)
        vout = np.interp(f, [1e9, 2.45e9, 6e9, 8e9], [g2, g2, g6, g6])
        gamma = np.where((f > 5.8e9) & (f < 6.2e9), 0.3 if code == 7 else 0.1, 0.2)
        if bump is not None and code == bump:
            vout = vout * np.where(f > 5e9, 10 ** (0.8 / 20), 1)
        write(folder / f"sweep_code{code}.txt", f, vout, (1 + gamma) / 2)


def test_sweep_known_answers(tmp_path, capsys):
    sweep_case(tmp_path)
    load("sweep").main(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["s11_6g_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert out["s11_2g45_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert out["rel_range_db"] == pytest.approx(15.5, abs=1e-3)
    assert out["rel_reversals"] == 0


def test_sweep_catches_a_reversal(tmp_path, capsys):
    sweep_case(tmp_path, bump=10)
    load("sweep").main(tmp_path)
    assert figures(capsys.readouterr().out)["rel_reversals"] == 1


def test_sweep_missing_code_fails(tmp_path):
    sweep_case(tmp_path)
    (tmp_path / "sweep_code31.txt").unlink()
    with pytest.raises(rf.MeasurementError, match="missing"):
        load("sweep").main(tmp_path)


# STABILITY: a reciprocal pad is refused as an amplifier; the worst code is found among amplifiers

def stability_case(folder):
    f = np.geomspace(1e8, 2e10, 50)
    for code in range(32):
        s11, s22, s21, s12 = 0.0, 0.0, 0.5, 0.5
        one = np.ones_like(f)
        write(folder / f"stab_code{code}_port1.txt", f, (1 + s11) / 2 * one, s21 / 2 * one)
        write(folder / f"stab_code{code}_port2.txt", f, s12 / 2 * one, (1 + s22) / 2 * one)


def test_stability_pad(tmp_path):
    stability_case(tmp_path)
    with pytest.raises(rf.MeasurementError, match="swapped"):
        load("stability").main(tmp_path)   # a reciprocal pad has |S21| = |S12|: no amplifier


def test_stability_worst_code(tmp_path, capsys):
    f = np.geomspace(1e8, 2e10, 50)
    for code in range(32):
        s11, s22, s21, s12 = 0.5, -0.3, 8.0, (0.2 if code == 9 else 0.01)
        one = np.ones_like(f)
        write(tmp_path / f"stab_code{code}_port1.txt", f, (1 + s11) / 2 * one, s21 / 2 * one)
        write(tmp_path / f"stab_code{code}_port2.txt", f, s12 / 2 * one, (1 + s22) / 2 * one)
    load("stability").main(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["mu_min_code"] == 9
    delta = 0.5 * -0.3 - 0.2 * 8.0
    assert out["mu_min"] == pytest.approx((1 - 0.25) / (abs(-0.3 - delta * 0.5) + 1.6), abs=1e-4)
    assert out["mu_min_s12_db"] == pytest.approx(20 * np.log10(0.2), abs=0.01)   # S12 at the worst point


def test_stability_spread_codes(tmp_path, capsys):
    """The spread deck runs eight codes; a code that wrote nothing is a failure, never a smaller grid."""
    f = np.geomspace(1e8, 2e10, 50)
    one = np.ones_like(f)
    for code in (0, 1, 8, 14, 20, 28, 30, 31):
        write(tmp_path / f"stab_code{code}_port1.txt", f, 0.75 * one, 4.0 * one)
        write(tmp_path / f"stab_code{code}_port2.txt", f, 5e-7 * one, 0.35 * one)
    load("stability").main(tmp_path, 8)
    out = figures(capsys.readouterr().out)
    # near unilateral (S12 = 1e-6): the mixer's input on port 2 leaves S11 at 0.5, and the gain is S21 (1 + GL) / 2
    assert out["mixer_s11_2g45_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    zl = 1 / (1 / 500 + 2j * np.pi * 6e9 * 100e-15)
    gl = (zl - 50) / (zl + 50)
    assert out["mixer_g6_code14_db"] == pytest.approx(20 * np.log10(abs(8.0 * (1 + gl) / (2 * (1 + 0.3 * gl)))), abs=0.01)
    (tmp_path / "stab_code20_port1.txt").unlink()
    with pytest.raises(rf.MeasurementError, match="7 codes written, 8 expected"):
        load("stability").main(tmp_path, 8)
