"""Touchstone files of `make touchstone`, read back by scikit-rf."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/touchstone"

_spec = importlib.util.spec_from_file_location("touchstone", ROOT / "benches/touchstone.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
NAMES = [f"jorna_code{code:02d}.s2p" for code in range(bench.CODES)]


def read_folder(folder):
    """Every .s2p file of the folder, in code order; skrf raises on a garbled file."""
    if not Path(folder).is_dir():
        raise FileNotFoundError(f"{folder}: no Touchstone folder (make touchstone)")
    files = sorted(Path(folder).glob("*.s2p"))
    assert [f.name for f in files] == NAMES, "not the 32 files jorna_code00.s2p ... jorna_code31.s2p"
    return [skrf.Network(str(f)) for f in files]


def s21_db(networks, frequency):
    return np.array([20 * np.log10(abs(n.s[np.argmin(abs(n.f - frequency)), 1, 0])) for n in networks])


def check(networks):
    for code, network in enumerate(networks):
        assert network.nports == 2, f"code {code}: {network.nports} ports"
        f = network.f
        assert len(f) == bench.POINTS and np.allclose([f[0], f[-1]], [bench.START_HZ, bench.STOP_HZ]), \
            f"code {code}: {len(f)} points from {f[0]:g} to {f[-1]:g} Hz"
        assert np.all(np.isfinite(network.s)), f"code {code}: NaN or infinite S-parameters"
    g6, g2 = s21_db(networks, 6e9), s21_db(networks, 2.45e9)
    assert g6[-1] < g6[0], f"|S21| at 6 GHz does not fall from code 0 ({g6[0]:.2f} dB) to 31 ({g6[-1]:.2f} dB)"
    assert np.ptp(g2) < g6[0] - g6[-1], f"|S21| at 2.45 GHz spans {np.ptp(g2):.2f} dB, not less than 6 GHz's fall"


def test_the_files_of_make_touchstone():
    check(read_folder(FOLDER))


# KNOWN ANSWERS: 32 made-up two-ports whose 6 GHz gain falls 0.3 dB a code

def write_case(folder, code_with_nan=None, garbled=None):
    frequency = skrf.Frequency.from_f(np.linspace(bench.START_HZ, bench.STOP_HZ, bench.POINTS), unit="hz")
    for code, name in enumerate(NAMES):
        s = np.zeros((bench.POINTS, 2, 2), dtype=complex)
        s[:, 1, 0] = np.interp(frequency.f, [2.45e9, 6e9], [10.0, 10 ** ((18 - 0.3 * code) / 20)])
        if code == code_with_nan:
            s[100, 0, 0] = np.nan
        skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(folder / name))
    if garbled is not None:
        (folder / NAMES[garbled]).write_text("# Hz S RI R 50\n500000000.0 0.1 0.2 garbled\n")


def test_known_case_passes(tmp_path):
    write_case(tmp_path)
    check(read_folder(tmp_path))


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_folder(tmp_path / "none")


def test_a_garbled_file_fails(tmp_path):
    write_case(tmp_path, garbled=7)
    with pytest.raises(ValueError):
        read_folder(tmp_path)


def test_a_nan_fails(tmp_path):
    write_case(tmp_path, code_with_nan=7)
    with pytest.raises(AssertionError, match="NaN"):
        check(read_folder(tmp_path))
