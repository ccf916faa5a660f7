"""Post step of the stability decks: the least Edwards-Sinsky mu over the codes that the deck ran, from 0.1 to
20 GHz and from 1 to 20 GHz, with the code, frequency and S12 at each worst point. From the same two-ports, with
the mixer's input (500 ohm || 100 fF) in place of port 2: S11's worst in each band's window and the gain from the
source's EMF at code 14, so that the spread bench shows the match and the gains at the package's ends."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jorna import rf  # noqa: E402


def codes_run(folder):
    """The codes whose two port files the deck wrote; the deck prints the count it ran."""
    found = sorted(int(m.group(1)) for p in Path(folder).glob("stab_code*_port1.txt")
                   if (m := re.fullmatch(r"stab_code(\d+)_port1\.txt", p.name)))
    if not found:
        raise rf.MeasurementError(f"{folder}: no stab_code*_port1.txt (the deck wrote no data)")
    return found


MIXER_R = 500.0
MIXER_C = 100e-15
WINDOWS = {"2g45": (2.35e9, 2.55e9), "6g": (5.9e9, 6.1e9)}
GAIN_CODE = 14          # the SAR's reset code


def into_mixer(freq, s):
    """S11 (dB) and the gain from the source's EMF to the load (dB) with the mixer's input on port 2."""
    zl = 1 / (1 / MIXER_R + 2j * np.pi * freq * MIXER_C)
    gl = (zl - rf.Z0) / (zl + rf.Z0)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    s11_in = s11 + s12 * s21 * gl / (1 - s22 * gl)
    gain = s21 * (1 + gl) / (2 * (1 - s22 * gl))
    return 20 * np.log10(np.abs(s11_in)), 20 * np.log10(np.abs(gain))


def main(folder, expected=32, top_ghz=20):
    codes = codes_run(folder)
    if len(codes) != expected:
        raise rf.MeasurementError(f"{len(codes)} codes written, {expected} expected")
    worst = {"all": None, "band": None}
    s11_worst = {band: -np.inf for band in WINDOWS}
    gains = None
    for code in codes:
        runs = []
        for port in (1, 2):
            data = rf.read_wrdata(Path(folder) / f"stab_code{code}_port{port}.txt", 4)
            runs.append((rf.complex_columns(data, 1), rf.complex_columns(data, 3)))
        freq = data[:, 0]
        network = rf.two_port(freq, runs[0], runs[1])
        rf.check_forward(network)
        mu = rf.mu(network)
        s12 = 20 * np.log10(np.abs(network.s[:, 0, 1]))
        s11_mix, gain_mix = into_mixer(freq, network.s)
        for band, (low, high) in WINDOWS.items():
            # 40 points a decade leave two or three in a window: its worst is read on the interpolated curve
            inside = np.linspace(low, high, 41)
            s11_worst[band] = max(s11_worst[band], rf.worst(np.interp(inside, freq, s11_mix), "max"))
        if code == GAIN_CODE:
            gains = (rf.at(freq, gain_mix, 2.45e9), rf.at(freq, gain_mix, 6e9))
        for key, inside in (("all", freq > 0), ("band", freq >= 1e9)):
            i = int(np.argmin(np.where(inside, mu, np.inf)))
            least = rf.worst(mu[inside], "min")
            if worst[key] is None or least < worst[key][0]:
                worst[key] = (least, code, freq[i], s12[i])
    for key, name in (("all", "mu_min"), ("band", f"mu_min_1to{top_ghz}ghz")):
        least, code, freq, s12 = worst[key]
        print(f"{name} = {least:.4f}")
        print(f"{name}_code = {code}")
        print(f"{name}_ghz = {freq / 1e9:.3f}")
        # the reverse path at that point: S12 rose with the down-bond while the load returned through it
        print(f"{name}_s12_db = {s12:.2f}")
    for band in WINDOWS:
        print(f"mixer_s11_{band}_db = {s11_worst[band]:.2f}")
    if gains is None:
        raise rf.MeasurementError(f"code {GAIN_CODE} was not run")
    print(f"mixer_g2g45_code{GAIN_CODE}_db = {gains[0]:.2f}")
    print(f"mixer_g6_code{GAIN_CODE}_db = {gains[1]:.2f}")


if __name__ == "__main__":
    # arguments: the number of codes that the deck runs (32), and its top frequency in GHz for the figures' names
    main(os.environ.get("SIGNOFF_DIR", "."), int(sys.argv[1]) if len(sys.argv) > 1 else 32,
         int(sys.argv[2]) if len(sys.argv) > 2 else 20)
