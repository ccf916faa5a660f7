import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jorna import model as fit
from jorna import rf

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model/jorna_lna.va"


# COUPLED TANK: KNOWN ANSWERS
# M. A. Martins, "Multi-band and Wideband Low Noise Amplifiers" (doctoral thesis, 2008), section 5.3.2, eqs.
# (5.2)-(5.5), with the element values of its Table 5.1 (section 5.5.1). The equations are lossless; r11 and r22
# of the table are left out, and the card below makes the model's coils lossless too.

L11, L22, C11, C22, K = 6.4e-9, 10.0e-9, 1.3e-12, 2.6e-12, 0.35


def mutual(l11=L11, l22=L22, k=K):
    return k * math.sqrt(l11 * l22)                                          # (5.1f)


def z_load(f, alpha, l11=L11, l22=L22, c11=C11, c22=C22, k=K):
    """Z_load = V1 / I1 of the tank, eq. (5.2)."""
    s = 2j * math.pi * np.asarray(f)
    m = mutual(l11, l22, k)
    d = l11 * l22 - m * m
    return (c22 * d * s**3 + (l11 + alpha * m) * s) / (c11 * c22 * d * s**4 + (c11 * l11 + c22 * l22) * s**2 + 1)


def poles(l11=L11, l22=L22, c11=C11, c22=C22, k=K):
    """The two pole frequencies in Hz, low first, eqs. (5.3) and (5.4)."""
    m = mutual(l11, l22, k)
    zeta = (c11 * l11 + c22 * l22) ** 2 + 4 * c11 * c22 * (m * m - l11 * l22)
    w2 = [(c11 * l11 + c22 * l22 + sign * math.sqrt(zeta)) / (2 * c11 * c22 * (l11 * l22 - m * m)) for sign in (-1, 1)]
    return tuple(math.sqrt(w) / (2 * math.pi) for w in w2)


def zero(alpha, l11=L11, l22=L22, c22=C22, k=K):
    """The zero frequency in Hz, eq. (5.5): both currents drawn in the same sense, coils dotted at the supply."""
    m = mutual(l11, l22, k)
    return math.sqrt((l11 + alpha * m) / (c22 * (l11 * l22 - m * m))) / (2 * math.pi)


def test_equations_known_values():
    # section 5.5.1 quotes the zero at 1.26 GHz for alpha = 1 and 1.05 GHz for alpha = 0 (eq. 5.20)
    assert zero(1.0) == pytest.approx(1.263e9, rel=1e-3)
    assert zero(0.0) == pytest.approx(1.0537e9, rel=1e-3)
    low, high = poles()
    assert (low, high) == pytest.approx((0.96167e9, 1.91179e9), rel=1e-4)
    # the poles are where the denominator of (5.2) vanishes, and k -> 0 gives back 1 / sqrt(L C), eq. (5.7)
    for f in (low, high):
        assert abs(z_load(f * (1 + 1e-9), 1.0)) > 1e6
    assert poles(k=1e-6) == pytest.approx((1 / (2 * math.pi * math.sqrt(L22 * C22)),
                                           1 / (2 * math.pi * math.sqrt(L11 * C11))), rel=1e-9)


# THE MODEL ON A FLAT CARD
# Every factor other than the tank is made flat, so that v(out) / EMF = -A Z_load with a real A:
#   q = 1e7: the coils' series and shunt losses vanish (q is shared by all coils);
#   l1 = 1 mH, cdc = 1 uF, lbase = le = 10 fH, cin = cpad = cb = cpi = 1e-18: the input network is resistive, so
#     that v(b, e) is a fixed fraction of the EMF (le = 1 pH would still turn the phase 3 mrad at 3 GHz);
#   rb = re = 1 ohm, cbe = cmu = 1e-18: Q1's gain is set by resistors alone;
#   cx = gx = 0, no drain-source admittance (gd, cd) and none between the tank nodes (cps, gps): Q1's collector current splits as g1 : g2 with no loss to x, so I1 = g1 / (g1 + g2) ic and
#     alpha = I2 / I1 = g2 / g1; both cascodes draw from their tank node in the same sense and the coils are
#     dotted at the supply, so the zero is that of eq. (5.5), with +alpha M;
#   gp = gs = 0, cp = C11, cs = C22: the tank nodes carry only the thesis' C11 and C22;
#   cxv = gxv = cpv = csv = gb1 = gb2 = 0: nothing of x or the tank nodes returns to vss, no body term;
#   csf = cdin = 1e-18, cout = 1 uF: the follower is gmf / gsf, and the 50 ohm load takes no part.

G1 = 0.1

CARD = (
    f"l11={L11} l22={L22} k={K} cp={C11} cs={C22} gp=0 gs=0 q=1e7 "
    "l1=1m cdc=1u lbase=10f le=10f cin=1e-18 cpad=1e-18 cb=1e-18 cpi=1e-18 rb=1 re=1 cx=0 "
    "csf=1e-18 cdin=1e-18 cout=1u gx=0 cg1=0 cg2=0 gd1=0 cd1=0 gd2=0 cd2=0 cps=0 gps=0 "
    "cbe=1e-18 cmu=1e-18 cxv=0 gxv=0 cpv=0 csv=0 gb1=0 gb2=0"
)

DECK = """jorna_lna coupled tank
Vs src 0 dc 0 ac 1
Rs src rfin 50
N1 rfin out vss det rep tank
Rl out vss 50
.model tank jorna_lna {card} g1={g1} g2={g2}
.control
pre_osdi {osdi}
set wr_singlescale
ac lin 2501 0.5g 3g
wrdata {data} v(out,vss)
.endc
.end
"""


def compile_model(source, folder):
    """Compile a .va with OpenVAF; a missing compiler or a failed compile fails the test, never skips it."""
    osdi = folder / (source.stem + ".osdi")
    try:
        run = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        pytest.fail("openvaf is not on PATH: the model cannot be compiled")
    if run.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed on {source.name}:\n{run.stdout}{run.stderr}")
    return osdi


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    return compile_model(SOURCE, tmp_path_factory.mktemp("model"))


def run_tank(osdi, folder, alpha):
    """AC sweep, 0.5 to 3 GHz in 1 MHz steps, of v(out) for a 1 V EMF through 50 ohm."""
    data = folder / f"tank_{alpha}.txt"
    deck = folder / f"tank_{alpha}.sp"
    deck.write_text(DECK.format(card=CARD, g1=G1, g2=alpha * G1, osdi=osdi, data=data))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, check=True, timeout=60)
    rows = rf.read_wrdata(data, 2)
    return rows[:, 0], rf.complex_columns(rows, 1)


# MEASUREMENT

def extrema(f, v):
    """Grid indices of the two maxima of |v| and the one minimum between them; raises on any other shape.

    The steps are 1 MHz, so a located frequency is within 0.5 MHz (0.05 % of the low pole) of the true one.
    """
    mag = np.abs(v)
    inner = np.arange(1, len(mag) - 1)
    maxima = inner[(mag[inner] > mag[inner - 1]) & (mag[inner] >= mag[inner + 1])]
    minima = inner[(mag[inner] < mag[inner - 1]) & (mag[inner] <= mag[inner + 1])]
    if len(maxima) != 2:
        raise rf.MeasurementError(f"{len(maxima)} maxima of |v(out)| in the sweep, expected 2")
    minima = minima[(minima > maxima[0]) & (minima < maxima[1])]
    if len(minima) != 1:
        raise rf.MeasurementError(f"{len(minima)} minima of |v(out)| between the maxima, expected 1")
    return int(maxima[0]), int(minima[0]), int(maxima[1])


def ratio_spread(f, v, alpha, skip, guard=2):
    """Largest |r / median(r) - 1| of r = v(out) / Z_load(5.2), leaving out `guard` steps about each extremum.

    Near a pole or the zero the lossless equation is infinite or nil and the ratio means nothing.
    """
    r = v / z_load(f, alpha)
    keep = np.ones(len(f), bool)
    for i in skip:
        keep[max(i - guard, 0):i + guard + 1] = False
    reference = np.median(r[keep].real) + 1j * np.median(r[keep].imag)
    return float(np.max(np.abs(r[keep] / reference - 1)))


def mismatches(f, v, alpha, tolerance=0.005, flatness=0.01):
    """Compare a sweep with eqs. (5.2)-(5.5): a list of what disagrees, empty when the model matches."""
    found = extrema(f, v)
    low, notch, high = (f[i] for i in found)
    wrong = []
    for name, model, thesis in (("low pole", low, poles()[0]), ("zero", notch, zero(alpha)),
                                ("high pole", high, poles()[1])):
        error = model / thesis - 1
        if abs(error) > tolerance:
            wrong.append(f"{name} {model / 1e9:.4f} GHz, eq. {thesis / 1e9:.4f} GHz ({100 * error:+.2f} %)")
    spread = ratio_spread(f, v, alpha, found)
    if spread > flatness:
        wrong.append(f"v(out) / Z_load varies {100 * spread:.1f} % over the band")
    return wrong


@pytest.mark.parametrize("alpha", [1.0, 0.5])
def test_tank_poles_and_zero_match_thesis(osdi, tmp_path, alpha):
    f, v = run_tank(osdi, tmp_path, alpha)
    assert mismatches(f, v, alpha) == []
    low, notch, high = (f[i] for i in extrema(f, v))
    print(f"alpha={alpha} model {low / 1e9:.4f} {notch / 1e9:.4f} {high / 1e9:.4f} GHz, "
          f"eq. {poles()[0] / 1e9:.4f} {zero(alpha) / 1e9:.4f} {poles()[1] / 1e9:.4f} GHz, "
          f"ratio spread {100 * ratio_spread(f, v, alpha, extrema(f, v)):.3f} %")


# PLANTED FAULTS: a text change to a copy of the model must fail the same comparison

FAULTS = {
    "mutual_doubled": ("m = k * sqrt(l11 * l22);", "m = 2 * k * sqrt(l11 * l22);", 1.0),
    # the follower on s reads V2 / I1 = Z21 + alpha Z22, whose zero lies above both poles (2.33 GHz at alpha = 0.5)
    "follower_on_secondary": ("isig = gmf * V(p, vss)", "isig = gmf * V(s, vss)", 0.5),
    # g1 from s and g2 from p turn alpha into 1 / alpha; at alpha = 1 the swap would not show
    "cascodes_swapped": ("I(p, x) <+ -g1 * V(x, d) - cg1 * ddt(V(x, d)) + gd1 * V(p, x) + cd1 * ddt(V(p, x))"
                         " - gb1 * V(x, vss);\n"
                         "        I(s, x) <+ -g2 * V(x, d) - cg2 * ddt(V(x, d))",
                         "I(s, x) <+ -g1 * V(x, d) - cg1 * ddt(V(x, d)) + gd1 * V(p, x) + cd1 * ddt(V(p, x))"
                         " - gb1 * V(x, vss);\n"
                         "        I(p, x) <+ -g2 * V(x, d) - cg2 * ddt(V(x, d))", 0.5),
}


def planted(tmp_path, good, bad):
    """Compile a copy of the model with one text change; the product file is never touched."""
    text = SOURCE.read_text()
    assert text.count(good) == 1, "the fault no longer applies to the model's text"
    copy = tmp_path / "jorna_lna.va"
    copy.write_text(text.replace(good, bad))
    return compile_model(copy, tmp_path)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_fails_comparison(tmp_path, fault):
    good, bad, alpha = FAULTS[fault]
    f, v = run_tank(planted(tmp_path, good, bad), tmp_path, alpha)
    wrong = mismatches(f, v, alpha)
    print(fault, wrong)
    assert wrong


# Two faults put a third maximum in the sweep, which the measurement refuses: the follower on s at alpha = 1 (the
# zero of V2 / I1 at 2.11 GHz, then a maximum at 2.64 GHz), and coils dotted the other way (eq. 5.24, -alpha M: the
# zero at 0.79 GHz, below the low pole, with a maximum below it).
@pytest.mark.parametrize("good, bad", [FAULTS["follower_on_secondary"][:2],
                                       ("m = k * sqrt(l11 * l22);", "m = -k * sqrt(l11 * l22);")],
                         ids=["follower_on_secondary", "coupling_reversed"])
def test_planted_fault_refused_by_measurement(tmp_path, good, bad):
    f, v = run_tank(planted(tmp_path, good, bad), tmp_path, 1.0)
    with pytest.raises(rf.MeasurementError, match="3 maxima"):
        mismatches(f, v, 1.0)


# GARBLED INPUT MUST RAISE

def test_missing_column_raises(tmp_path):
    data = tmp_path / "short.txt"
    data.write_text("1e9 0.1 0.2\n1.001e9 0.1\n")
    with pytest.raises(rf.MeasurementError, match="columns"):
        rf.read_wrdata(data, 2)


def test_shapes_without_two_poles_and_a_zero_raise():
    f = np.linspace(0.5e9, 3e9, 2501)
    with pytest.raises(rf.MeasurementError, match="maxima"):
        extrema(f, f / 1e9)                                             # monotonic: no pole
    with pytest.raises(rf.MeasurementError, match="maxima"):
        extrema(f, 1 / (np.abs(f - 1e9) + 1e6))                         # one pole
    with pytest.raises(rf.MeasurementError, match="maxima"):
        extrema(f, sum(1 / (np.abs(f - p) + 1e6) for p in (1e9, 1.5e9, 2e9)))   # a third pole


def test_fit_at_bounds():
    """A value within 1 % of an end of its physical range is named; one inside is not."""
    inside = {name: (low * high) ** 0.5 for name, (low, high) in fit.INPUT_RANGE.items()}
    assert fit.at_bounds(inside) == []
    low, high = fit.INPUT_RANGE["rb"]
    assert fit.at_bounds(dict(inside, rb=low * 1.005)) == ["rb"]
    assert fit.at_bounds(dict(inside, cpi=fit.INPUT_RANGE["cpi"][1])) == ["cpi"]
