"""Parameters of the Verilog-A model (model/jorna_lna.va) from block runs, one card a code."""

import re

import numpy as np
from scipy import integrate, optimize, special

W1 = 2 * np.pi * 2.45e9
W2 = 2 * np.pi * 6e9
Q = 10.0
LOAD_R = 500.0
LOAD_C = 100e-15

# DESIGN VALUES THAT THE MODEL TAKES AS THEY ARE
PAD_C = 30.7e-15      # circuit/jorna.spice, jorna_pad (on rfin; out has none)
PAD_R = 865.0
WIRE_B = 0.085        # circuit/jorna.spice, jorna_wiring
WIRE_E = 0.174
RBIAS = 3e3           # circuit/jorna_input.spice, XRb
DETECTOR_SINK = 5e-6  # circuit/jorna_detector.spice: four 1.25 uA followers
HOLD_C = 0.5e-12
# circuit/jorna_decap.spice: the core's MIM decoupling. The cascode's and the tap's plates straight from vdd to
# vss (6.51 + 1.27 pF); the left (27.76 pF) and right (21.93 pF) arrays each through its own resistor (7.19 and
# 9.07 ohm). Their R C are equal (199.6 and 198.9 ps), so the two act as one 49.69 pF in series with 4.01 ohm.
DECAP_CU = 7.78e-12
DECAP_CDAMP = 27.76e-12 + 21.93e-12
DECAP_RDAMP = 1 / (1 / 7.19 + 1 / 9.07)


class FitError(Exception):
    pass


def coils(path):
    """Coil values of circuit/coils.spice: l1, lbase, le, l11, l22, k."""
    text = path.read_text()
    values = {}
    for name, key in (("XL1", "l1"), ("XLb", "lbase"), ("XLe", "le")):
        found = re.search(rf"^{name}\b.*?\bl=([0-9.e+-]+)n", text, re.M)
        if not found:
            raise FitError(f"{path}: no {name} line")
        values[key] = float(found.group(1)) * 1e-9
    found = re.search(r"^XT\b.*?l11=([0-9.]+)n\s+l22=([0-9.]+)n\s+k=([0-9.]+)", text, re.M)
    if not found:
        raise FitError(f"{path}: no XT line")
    values["l11"], values["l22"] = float(found.group(1)) * 1e-9, float(found.group(2)) * 1e-9
    values["k"] = float(found.group(3))
    return values


def package(path):
    """The stated package of benches/package.spice (the down-bonds from vss to the board, lg and rg; the supply's
    bond wire, ls and rs) and the core's decoupling: cu straight from vdd to vss, cdamp through rdamp.

    The inductances are the subcircuit's defaults (lsup, lgnd on its .subckt line), which Lvdd and Lvss take;
    the resistances are on Rvdd and Rvss."""
    text = path.read_text()
    head = re.search(r"^\.subckt\s+jorna_package\b(.*)$", text, re.M | re.I)
    if not head:
        raise FitError(f"{path}: no subcircuit jorna_package")
    defaults = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", head.group(1)))
    values = {}
    for name, key in (("Lvss", "lg"), ("Lvdd", "ls")):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{(\w+)\}}\s*$", text, re.M)
        if not found or found.group(1).lower() not in defaults:
            raise FitError(f"{path}: {name} takes no stated default")
        values[key] = _spice_number(defaults[found.group(1).lower()])
    for name, key in (("Rvss", "rg"), ("Rvdd", "rs")):
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
        if not found:
            raise FitError(f"{path}: no {name} line")
        values[key] = _spice_number(found.group(1))
    values.update(cu=DECAP_CU, cdamp=DECAP_CDAMP, rdamp=DECAP_RDAMP)
    return values


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    """A SPICE number with its scale suffix: 1n, 0.1n, 0.05, 2.2k."""
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise FitError(f"{text!r} is not a number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def probe_core(netlist):
    """The jorna_core subcircuit of a netlist (following its includes) with x brought out as a port."""
    text = _subckt(netlist, "jorna_core")
    head, rest = text.split("\n", 1)
    if not re.search(r"\bx\b", rest):
        raise FitError("jorna_core has no net x")
    return head.replace("jorna_core", "jorna_core_probe", 1) + " x\n" + rest


def _subckt(path, name):
    """The text of one subcircuit, searched in path and the files that it includes."""
    pending, seen = [path], set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        if not current.is_file():
            raise FitError(f"{current}: missing")
        lines = current.read_text().splitlines()
        for number, line in enumerate(lines):
            if re.match(rf"\.subckt\s+{name}\s", line, re.I):
                for last in range(number + 1, len(lines)):
                    if re.match(r"\.ends\b", lines[last], re.I):
                        return "\n".join(lines[number:last + 1]) + "\n"
                raise FitError(f"{current}: {name} has no .ends")
            found = re.match(r"\.include\s+\"?([^\s\"]+)", line, re.I)
            if found:
                pending.append((current.parent / found.group(1)).resolve())
    raise FitError(f"{path}: no subcircuit {name}")


# INPUT NETWORK: source through 50 ohm, pad, L1 || C1, Cdc, Lb, Q1 with Le, into the steering cascodes
INPUT_NODES = ["rfin", "pad", "l1m", "lb", "lbm", "b", "bq", "bi", "ei", "ew", "e", "lem", "x", "g", "d", "dm"]


def _coil_loss(inductance):
    return inductance * W1 * W2 / (Q * (W1 + W2)), inductance * Q * (W1 + W2)


def _packaged(coil):
    """Whether coil carries the package: both bond wires (otherwise g and d are the board's ground)."""
    return bool(coil.get("lg", 0.0) or coil.get("rg", 0.0)) and bool(coil.get("ls", 0.0) or coil.get("rs", 0.0))


def _input_matrix(f, p, coil):
    """Nodal admittance matrix of the input network at f, rfin terminated in 50 ohm, x unloaded.

    The IP's ground g returns to the board through coil's lg + rg (the package's down-bond), its supply d
    through ls + rs, and the decoupling joins them: cu straight, cdamp through rdamp (node dm). Q1's signal
    current closes through the decoupling and the down-bond in parallel with it; the source's 50 ohm returns to
    the board. Without a package in coil, g and d are the board's ground."""
    index = {name: number for number, name in enumerate(INPUT_NODES)}
    size = len(INPUT_NODES)
    gm = p["ic"] / p["nvt"]
    rs1, rp1 = _coil_loss(coil["l1"])
    rsb, rpb = _coil_loss(coil["lbase"])
    rse, rpe = _coil_loss(coil["le"])
    s = 2j * np.pi * f
    y = np.zeros((size, size), complex)
    ground = "g" if _packaged(coil) else None

    def admit(a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                y[index[one], index[one]] += value
                if other is not None:
                    y[index[one], index[other]] -= value

    def vccs(out_from, out_to, ctrl_plus, ctrl_minus, g):
        for node, sign in ((out_from, 1), (out_to, -1)):
            for ctrl, csign in ((ctrl_plus, 1), (ctrl_minus, -1)):
                y[index[node], index[ctrl]] += sign * csign * g

    admit("rfin", None, 1 / 50.0)
    admit("rfin", "pad", s * PAD_C)
    admit("pad", ground, 1 / PAD_R)
    admit("rfin", ground, s * p["cin"] + 1 / rp1)
    admit(ground, "l1m", 1 / (s * coil["l1"]))
    admit("l1m", "rfin", 1 / rs1)
    admit("rfin", "lb", s * p["cdc"])
    admit("lb", "lbm", 1 / (s * coil["lbase"]))
    admit("lbm", "b", 1 / rsb)
    admit("lb", "b", 1 / rpb)
    admit("b", "bq", 1 / WIRE_B)
    admit("bq", ground, s * p["cb"] + 1 / RBIAS)
    admit("bq", "bi", 1 / p["rb"])
    admit("bi", "ei", s * p["cpi"])
    admit("bq", "ew", s * p["cbe"])
    admit("bi", "x", s * p["cmu"])
    vccs("bi", "ei", "bi", "ei", gm / p["beta"])
    vccs("x", "ei", "bi", "ei", gm)
    admit("ei", "ew", 1 / p["re"])
    admit("ew", "e", 1 / WIRE_E)
    admit("e", "lem", 1 / rse)
    admit("lem", ground, 1 / (s * coil["le"]))
    admit("e", ground, 1 / rpe)
    if ground is None:
        for node in ("g", "d", "dm"):          # g and d are the board's ground: their rows hold v = 0
            y[index[node], :] = 0.0
            y[:, index[node]] = 0.0
            y[index[node], index[node]] = 1.0
    else:
        for a, b, value in _package_branches(s, coil):
            admit(a, b, value)
    return y, index


def _package_branches(s, coil):
    """The package and the decoupling as branches (a, b, admittance) at s: g, the IP's ground, to the board
    (None) through lg + rg, d, its supply, through ls + rs, and from d to g cu straight and cdamp through
    rdamp (node dm)."""
    return [("g", None, 1 / (coil.get("rg", 0.0) + s * coil.get("lg", 0.0))),
            ("d", None, 1 / (coil.get("rs", 0.0) + s * coil.get("ls", 0.0))),
            ("d", "g", s * coil.get("cu", 0.0)),
            ("d", "dm", s * coil.get("cdamp", 0.0)),
            ("dm", "g", 1 / coil.get("rdamp", 1.0))]


def input_network(freq, p, coil, split):
    """Drawn tank currents and input impedance for a 1 V EMF, by nodal analysis of the model's input.

    split: the steering pair of the code (fit_cascode), measured against vdd; the tank nodes are held at the
    IP's supply d, x's own load (gx, cx) returns to d and its load to vss (gxv, cxv) to g. The cascodes' bulk
    is on g: their body transconductance gb1, gb2 acts on v(x, g), and the tank nodes' loads to vss (cpv, csv)
    draw from the held nodes as g moves."""
    drawn = np.empty((len(freq), 2), complex)
    impedance = np.empty(len(freq), complex)
    packaged = _packaged(coil)
    for row, f in enumerate(freq):
        s = 2j * np.pi * f
        y, index = _input_matrix(f, p, coil)
        first = split["g1"] + s * split["cg1"] + split["gd1"] + s * split["cd1"]
        second = split["g2"] + s * split["cg2"] + split["gd2"] + s * split["cd2"]
        body = split.get("gb1", 0.0) + split.get("gb2", 0.0)
        x, d, g = index["x"], index["d"], index["g"]
        value = split["gx"] + s * split["cx"] + first + second
        y[x, x] += value
        if packaged:                           # the held tank nodes and x's own load sit on d
            y[x, d] -= value
            y[d, x] -= value
            y[d, d] += value
            # the body current, from x to the held tank nodes (d), driven by v(x, g)
            y[x, x] += body
            y[x, g] -= body
            y[d, x] -= body
            y[d, g] += body
            to_vss = split.get("gxv", 0.0) + s * split.get("cxv", 0.0)
            y[x, x] += to_vss
            y[x, g] -= to_vss
            y[g, x] -= to_vss
            y[g, g] += to_vss
            tanks = s * (split.get("cpv", 0.0) + split.get("csv", 0.0))
            y[d, d] += tanks
            y[d, g] -= tanks
            y[g, d] -= tanks
            y[g, g] += tanks
        source = np.zeros(len(index), complex)
        source[index["rfin"]] = 1 / 50.0
        v = np.linalg.solve(y, source)
        vx = v[x] - v[d]
        vv = v[g] - v[d] if packaged else 0.0
        gb1, gb2 = split.get("gb1", 0.0), split.get("gb2", 0.0)
        drawn[row] = (-(first + gb1) * vx + (gb1 - s * split.get("cpv", 0.0)) * vv,
                      -(second + gb2) * vx + (gb2 - s * split.get("csv", 0.0)) * vv)
        impedance[row] = v[index["rfin"]] / ((1 - v[index["rfin"]]) / 50.0)
    return drawn, impedance


def collector_side(freq, p, coil):
    """Admittances that the model's Q1 and input network present at x (rfin in 50 ohm), with x and vss held
    against d: the current into x is yxx v(x, d) + yxv v(vss, d). Returns (yxx, yxv); yxv is 0 where the model
    carries no package (vss and d are then the board's ground)."""
    yxx = np.empty(len(freq), complex)
    yxv = np.zeros(len(freq), complex)
    for row, f in enumerate(freq):
        y, index = _input_matrix(f, p, coil)
        x, d, g = index["x"], index["d"], index["g"]
        if not _packaged(coil):
            source = np.zeros(len(index), complex)
            source[x] = 1.0
            yxx[row] = 1 / np.linalg.solve(y, source)[x]
            continue
        source = np.zeros((len(index), 2), complex)
        source[x, 0], source[d, 0] = 1.0, -1.0          # a current from d into x, then from d into g
        source[g, 1], source[d, 1] = 1.0, -1.0
        v = np.linalg.solve(y, source)
        ports = np.array([v[x] - v[d], v[g] - v[d]])      # port voltages, one column an injection
        held = np.linalg.inv(ports)
        yxx[row], yxv[row] = held[0, 0], held[0, 1]
    return yxx, yxv


INPUT_FREE = ("cin", "cdc", "rb", "re", "cpi", "cbe", "cb", "cmu", "cxv")
# physical ranges of the free values: the fit stays inside them
INPUT_RANGE = {"cin": (0.2e-12, 2e-12), "cdc": (2e-12, 30e-12), "rb": (0.2, 30.0), "re": (0.05, 10.0),
               "cpi": (10e-15, 2e-12), "cbe": (0.2e-12, 2e-12), "cb": (1e-15, 0.5e-12), "cmu": (5e-15, 0.3e-12),
               "cxv": (10e-15, 1e-12)}


def at_bounds(values, margin=0.01):
    """The input fit's free values that ended within margin (a fraction, on a log scale) of their range's ends:
    a fit that ends on a bound has not found the circuit's value, and is a failure."""
    found = []
    for name in INPUT_FREE:
        low, high = INPUT_RANGE[name]
        if abs(np.log(values[name] / low)) < margin or abs(np.log(high / values[name])) < margin:
            found.append(name)
    return found


def thermal_voltage(celsius):
    """kT/q: Q1's ic / gm at its internal junction (ideality 1). The fit does not free it: with re free the two
    trade along a flat valley (gm / (1 + gm re) alike), and the fit ran to whichever bound it met first; the
    emitter's and the high injection's share of the drop stands in re."""
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def band_weight(freq):
    return 1 + 4 * (np.exp(-((freq - 2.45e9) / 0.3e9) ** 2) + np.exp(-((freq - 6e9) / 0.5e9) ** 2))


def fit_input(freq, runs, ic, beta, nvt, coil, start):
    """Fit the model's input network to the drawn tank currents and input impedance of the EMF runs.

    runs: (split, drawn, impedance) of each code used, drawn with columns primary and secondary. Where the
    package is in coil, the fit holds the model's x to the run that drives vss as well (fit_cascode's x_vss):
    the current into x for 1 V of v(vss, vdd), x held, less the cascodes' body, is x's capacitance to vss (cxv)
    less what Q1 and its input network put there."""
    weight = band_weight(freq)
    s = 2j * np.pi * freq

    def residual(logs):
        p = dict(zip(INPUT_FREE, np.exp(logs)), ic=ic, beta=beta, nvt=nvt)
        parts = []
        collector = collector_side(freq, p, coil)
        for split, drawn, impedance in runs:
            split = dict(split)
            without_collector(freq, split, collector, p["cxv"])
            model_drawn, model_impedance = input_network(freq, p, coil, split)
            if _packaged(coil):
                scale = split["g1"] + split["g2"] + split["gb1"] + split["gb2"]
                error = (s * p["cxv"] - collector[1] - split["x_vss"]) / scale
                parts += [weight * error.real, weight * error.imag]
            scale = np.abs(drawn).sum(axis=1)
            for column in range(2):
                error = (model_drawn[:, column] - drawn[:, column]) / scale
                parts += [weight * error.real, weight * error.imag]
            parts += [weight * (model_impedance - impedance).real / 50,
                      weight * (model_impedance - impedance).imag / 50]
        return np.concatenate(parts)

    low = np.log([INPUT_RANGE[name][0] for name in INPUT_FREE])
    high = np.log([INPUT_RANGE[name][1] for name in INPUT_FREE])
    logs = np.clip(np.log([start[name] for name in INPUT_FREE]), low + 1e-9, high - 1e-9)
    result = optimize.least_squares(residual, logs, bounds=(low, high), max_nfev=2000)
    if not result.success:
        raise FitError(f"input fit: {result.message}")
    shared = dict(zip(INPUT_FREE, np.exp(result.x)))
    return shared, float(np.max(np.abs(residual(result.x))))


def without_collector(freq, values, collector, cxv):
    """The x load of a code to d less what the model's own Q1 and input network and x's capacitance to vss (cxv,
    from the input fit) put there."""
    yxx, _ = collector
    values["gxv"], values["cxv"] = 0.0, cxv
    values["gx"], values["cx"] = _lumped(freq, values["x_load"] - yxx - 2j * np.pi * freq * cxv)


TANK_TAU = 5e-12      # the two-pole high pass of the falling conductance: 32 GHz, w tau below 0.25 in the bands
TANK_CQ = 0.1e-12     # the series R C of the rising conductance: w R C at most 0.0498 at 6 GHz (model bench, four
                      # corners, extracted core, commit 37b82cf)


CLOSURE = ("rqp", "cqp", "gwp", "rqs", "cqs", "gws", "gsp", "csp", "gpt", "cpt")
TANK_NODES = INPUT_NODES + ["p", "s", "sfo", "out", "jp", "js"]     # jp, js: the held sources' currents


def _whole_matrix(f, card):
    """Modified nodal matrix of the whole model at f, rfin in 50 ohm, tank_p and tank_s held against d by two
    sources (their currents the unknowns jp and js, their voltages the right-hand side's rows jp and js)."""
    index = {name: number for number, name in enumerate(TANK_NODES)}
    s = 2j * np.pi * f
    base, _ = _input_matrix(f, card, card)
    y = np.zeros((len(TANK_NODES), len(TANK_NODES)), complex)
    y[:len(INPUT_NODES), :len(INPUT_NODES)] = base

    def admit(a, b, value):
        for one, other in ((a, b), (b, a)):
            y[index[one], index[one]] += value
            y[index[one], index[other]] -= value

    def vccs(out_from, out_to, ctrl_plus, ctrl_minus, g):
        for node, sign in ((out_from, 1), (out_to, -1)):
            for ctrl, csign in ((ctrl_plus, 1), (ctrl_minus, -1)):
                y[index[node], index[ctrl]] += sign * csign * g

    admit("x", "d", card["gx"] + s * card["cx"])
    admit("x", "g", card.get("gxv", 0.0) + s * card["cxv"])
    for node, n in (("p", "1"), ("s", "2")):
        vccs(node, "x", "x", "d", -(card["g" + n] + s * card["cg" + n]))
        admit(node, "x", card["gd" + n] + s * card["cd" + n])
        vccs(node, "x", "x", "g", -card["gb" + n])
    admit("p", "d", card["gp"] + s * card["cp"])
    admit("s", "d", card["gs"] + s * card["cs"])
    admit("p", "g", s * card["cpv"])
    admit("s", "g", s * card["csv"])
    admit("p", "s", card["gps"] + s * card["cps"])
    for node in ("p", "s"):
        if card.get("cq" + node, 0.0):
            admit(node, "d", s * card["cq" + node] / (1 + s * card["rq" + node] * card["cq" + node]))
        tw = card.get("tw", TANK_TAU)
        admit(node, "d", card.get("gw" + node, 0.0) * (s * tw) ** 2 / (1 + s * tw) ** 2)
    vccs("p", "d", "s", "d", -(card.get("gsp", 0.0) + s * card.get("csp", 0.0)))
    vccs("s", "d", "p", "d", -(card.get("gpt", 0.0) + s * card.get("cpt", 0.0)))
    vccs("sfo", "d", "p", "g", -card["gmf"])       # gmf v(p, g) - gsf v(sfo, g) from d into sfo
    vccs("sfo", "d", "sfo", "g", card["gsf"])
    admit("sfo", "g", s * card["csf"])
    admit("sfo", "out", s * card["cout"])
    admit("out", "g", output_load(2 * np.pi * f, card["cdin"]))
    for node, current in (("p", "jp"), ("s", "js")):
        y[index[node], index[current]] -= 1.0         # the source's current into the node
        y[index["d"], index[current]] += 1.0
        y[index[current], index[node]] = 1.0           # v(node) - v(d) = the held voltage
        y[index[current], index["d"]] = -1.0
    return y, index


def held_tank(freq, card):
    """The currents that the whole model draws from tank_p and tank_s, the two held against d at 1 V in turn, as
    the split's primary and secondary runs hold them: [[p from p, p from s], [s from p, s from s]].

    card: a code's whole card (the coils and the package in it). The input network, the package and the
    decoupling, the split, the tank nodes' loads, the follower and the output load are all in, so that the
    swing of vdd and vss that the follower's current and the loads to vss make is taken as the model makes it."""
    held = np.empty((2, 2, len(freq)), complex)
    for row, f in enumerate(freq):
        y, index = _whole_matrix(f, card)
        rhs = np.zeros((len(TANK_NODES), 2), complex)
        rhs[index["jp"], 0] = rhs[index["js"], 1] = 1.0
        v = np.linalg.solve(y, rhs)
        held[0, :, row] = v[index["jp"]]
        held[1, :, row] = v[index["js"]]
    return held


def close_tank(freq, values):
    """What the lumped split misses of the held tank runs, put back at the tank nodes.

    values: a code's whole card, the follower fitted, with the split's primary and secondary runs (held, from
    fit_cascode), which held_tank gives for the model. Each node's own load keeps a conductance that moves with
    frequency (at tank_p it falls as w^2: the follower's gate-source capacitance with its lagging source): a
    rising one through a series R C to d, a falling one through a two-pole high pass (TANK_TAU) that turns back
    to a loss above the bands, so that the transient takes it without a second derivative. Each node's current
    for the other node's voltage keeps a one-way part (the other cascode's channel through x, the follower's
    current through vss and vdd): a transconductance g + j w c from one node's voltage into the other node."""
    w = 2 * np.pi * freq
    weight = band_weight(freq)
    for key in CLOSURE:
        values[key] = 1.0 if key.startswith("rq") else 0.0
    values["tw"] = TANK_TAU
    rest = values.pop("held") - held_tank(freq, values)
    for node, (row, column) in (("p", (0, 0)), ("s", (1, 1))):
        error = rest[row, column]
        basis = [np.ones_like(w) + 0j, 1j * w, w ** 2 + 0j]
        k = _complex_fit(basis, error, weight)[2].real
        if k >= 0:
            values[f"rq{node}"], values[f"cq{node}"], values[f"gw{node}"] = k / TANK_CQ ** 2, TANK_CQ, 0.0
            shape = 1j * w * TANK_CQ / (1 + 1j * w * k / TANK_CQ)
        else:
            values[f"rq{node}"], values[f"cq{node}"] = 1.0, 0.0
            shape = (1j * w * TANK_TAU) ** 2 / (1 + 1j * w * TANK_TAU) ** 2
            values[f"gw{node}"] = _complex_fit([np.ones_like(w) + 0j, 1j * w, shape], error, weight)[2].real
            shape = values[f"gw{node}"] * shape
        dg, dc = _lumped(freq, error - shape)
        values[f"g{node}"] += dg
        values[f"c{node}"] += dc
    values["gsp"], values["csp"] = _lumped(freq, -rest[0, 1])   # drawn from tank_p: -(gsp + j w csp) v(s)
    values["gpt"], values["cpt"] = _lumped(freq, -rest[1, 0])   # drawn from tank_s: -(gpt + j w cpt) v(p)


def _complex_fit(basis, target, weight):
    """Real coefficients of complex basis functions fitted to a complex target, weighted."""
    matrix = np.concatenate([np.column_stack([b.real for b in basis]), np.column_stack([b.imag for b in basis])])
    matrix = matrix * np.concatenate([weight, weight])[:, None]
    vector = np.concatenate([target.real, target.imag]) * np.concatenate([weight, weight])
    scale = np.linalg.norm(matrix, axis=0)          # the bases differ by twenty decades (1, w, w^2)
    return np.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale


def _lumped(freq, admittance):
    """g + j w c of an admittance, least squares weighted to the bands."""
    w = 2 * np.pi * freq
    weight = band_weight(freq) ** 2
    return (float(np.sum(weight * admittance.real) / np.sum(weight)),
            float(np.sum(weight * admittance.imag * w) / np.sum(weight * w * w)))


def ground_response(injected, ground):
    """What v(vss, vdd) does at x and the tank nodes, from two runs with the tank nodes held: a unit current
    into x, and one into vss; each run (drawn from tank_p, drawn from tank_s, v(x, vdd), v(vss, vdd)).

    Returns (bp, bs, yxv): the currents drawn from tank_p and tank_s, and the current into x, for 1 V of
    v(vss, vdd) with x held at vdd."""
    x1, v1 = injected[2], injected[3]
    x4, v4 = ground[2], ground[3]
    det = x1 * v4 - v1 * x4
    bp = (x1 * ground[0] - x4 * injected[0]) / det
    bs = (x1 * ground[1] - x4 * injected[1]) / det
    yxv = -x4 / det
    return bp, bs, yxv


def between_codes(grounded, code):
    """ground_response at code, linear in the code between the codes where it was run (the cascodes' share
    moves smoothly with the code); the nearest run's beyond them."""
    known = sorted(grounded)
    if not known:
        return None
    if code in grounded:
        return grounded[code]
    result = []
    for part in range(3):
        table = np.array([grounded[c][part] for c in known])
        result.append(np.array([np.interp(code, known, column.real) + 1j * np.interp(code, known, column.imag)
                                for column in table.T]))
    return tuple(result)


def fit_cascode(freq, injected, primary, secondary, grounded=None):
    """The steering pair and tank-node loads of one code, from three runs with the tank nodes held.

    Each run gives (drawn from tank_p, drawn from tank_s, v(x), v(vss)), all against vdd: a unit current
    injected at x, then 1 V on tank_p, then 1 V on tank_s (the last two read v(x) alone). Model: Mc1 draws
    -(g1 + j w cg1) v(x) + yd1 (v(p) - v(x)) from the primary (cg1 < 0: the channel's delay) and, its bulk on vss,
    -gb1 v(x, vss); Mc2 likewise from the secondary; x has yx0 to vdd and yxv to vss, the nodes yp0 and ys0 to
    vdd and cpv, csv to vss, and the two nodes yps between them.

    grounded: (bp, bs, yxv) of ground_response, the response to v(vss, vdd) with x held; the injected run is
    taken back to v(vss, vdd) = 0 with it. Without it the run's own v(vss) is taken as none."""
    if grounded is None:
        grounded = (np.zeros(len(freq), complex),) * 3
    bp, bs, yxv = grounded
    vv = injected[3] / injected[2] if len(injected) > 3 else 0.0     # v(vss) per v(x) in the injected run
    yxx = 1 / injected[2] - yxv * vv
    a1 = -injected[0] / injected[2] + bp * vv        # g1 + gb1 + yd1
    a2 = -injected[1] / injected[2] + bs * vv        # g2 + gb2 + yd2
    yd1 = primary[2] * yxx
    yd2 = secondary[2] * yxx
    couple = -primary[1] - a2 * primary[2]  # tank_p to tank_s directly, through the core's wiring
    yp0 = primary[0] - yd1 + a1 * primary[2] - couple
    ys0 = secondary[1] - yd2 + a2 * secondary[2] - couple
    values = {}
    values["gb1"], cpv = _lumped(freq, bp)   # bp = gb1 - j w cpv
    values["gb2"], csv = _lumped(freq, bs)
    values["cpv"], values["csv"] = -cpv, -csv
    values["g1"], values["cg1"] = _lumped(freq, a1 - yd1)
    values["g2"], values["cg2"] = _lumped(freq, a2 - yd2)
    values["g1"] -= values["gb1"]
    values["g2"] -= values["gb2"]
    values["gd1"], values["cd1"] = _lumped(freq, yd1)
    values["gd2"], values["cd2"] = _lumped(freq, yd2)
    values["x_load"] = yxx - a1 - a2          # with Q1's collector side; see without_collector
    values["held"] = np.array([[primary[0], secondary[0]], [primary[1], secondary[1]]])
    values["x_vss"] = -yxv - values["gb1"] - values["gb2"]
    values["gx"], values["cx"] = _lumped(freq, values["x_load"])
    values["gxv"], values["cxv"] = 0.0, 0.0
    values["gps"], values["cps"] = _lumped(freq, couple)
    values["gp"], values["cp"] = _lumped(freq, yp0)
    values["gs"], values["cs"] = _lumped(freq, ys0)
    values["cp"] -= values["cpv"]              # the primary run's cp holds the load to vss as well
    values["cs"] -= values["csv"]
    return values


def output_load(w, cdin):
    """The detector's input and the mixer's 500 ohm || 100 fF, all on vss (out has no pad)."""
    return 1j * w * (cdin + LOAD_C) + 1 / LOAD_R


def follower_gain(freq, p, cdin, coil=None, cpv=0.0):
    """v(out, vss) for 1 V of v(tank_p, vdd), as the split's primary run reads it.

    With the package in coil, the follower's current from vdd and its load's return to vss, and tank_p's load to
    vss (cpv), move vdd and vss against the board as in the model, and the follower's drive is v(tank_p, vss):
    the run's reading holds that swing, so the fit must take it where the model has it, not once more in gmf."""
    w = 2 * np.pi * freq
    load = output_load(w, p.get("cdin", cdin))
    if coil is None or not _packaged(coil):
        series = 1j * w * p["cout"] * load / (1j * w * p["cout"] + load)
        sfo = p["gmf"] / (p["gsf"] + 1j * w * p["csf"] + series)
        return sfo * 1j * w * p["cout"] / (1j * w * p["cout"] + load)
    gain = np.empty(len(freq), complex)
    d, g, dm, sfo, out = range(5)
    for row, f in enumerate(freq):
        s = 2j * np.pi * f
        y = np.zeros((5, 5), complex)
        rhs = np.zeros(5, complex)

        def admit(a, b, value):
            for one, other in ((a, b), (b, a)):
                if one is not None:
                    y[one, one] += value
                    if other is not None:
                        y[one, other] -= value

        nodes = {"d": d, "g": g, "dm": dm, None: None}
        for a, b, value in _package_branches(s, coil):
            admit(nodes[a], nodes[b], value)
        admit(sfo, g, s * p["csf"])
        admit(sfo, out, s * p["cout"])
        admit(out, g, load[row])
        # tank_p = v(d) + 1: its load to vss draws s cpv (1 + v(d) - v(g)) from d (through the held source) into g
        admit(d, g, s * cpv)
        rhs[d] -= s * cpv
        rhs[g] += s * cpv
        # the follower: gmf v(p, g) - gsf v(sfo, g) from d into sfo, v(p) = v(d) + 1
        for node, sign in ((sfo, 1.0), (d, -1.0)):
            y[node, d] -= sign * p["gmf"]
            y[node, g] += sign * (p["gmf"] - p["gsf"])
            y[node, sfo] += sign * p["gsf"]
            rhs[node] += sign * p["gmf"]
        v = np.linalg.solve(y, rhs)
        gain[row] = v[out] - v[g]
    return gain


FOLLOWER_FREE = ("gmf", "gsf", "csf", "cout")


def fit_follower(freq, gain, cdin, coil=None, cpv=0.0):
    """Gate transconductance, source conductance and capacitances of the follower from v(out, vss)/v(tank_p, vdd),
    with the package and tank_p's load to vss in coil and cpv (see follower_gain)."""
    def residual(logs):
        p = dict(zip(FOLLOWER_FREE, np.exp(logs)))
        error = follower_gain(freq, p, cdin, coil, cpv) - gain
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.log([0.1, 0.15, 0.3e-12, 2e-12]), max_nfev=4000)
    if not result.success:
        raise FitError(f"follower fit: {result.message}")
    return dict(zip(FOLLOWER_FREE, np.exp(result.x))), float(np.max(np.abs(residual(result.x))))


def follower_amplitude(p, cdin, amplitude, frequency=6e9, periods=24):
    """Fundamental on out for a sine of the given amplitude on tank_p, with the model's follower equations."""
    load_c = cdin + LOAD_C
    mass = np.array([[p["csf"] + p["cout"], -p["cout"]],
                     [-p["cout"], p["cout"] + load_c]])
    inverse = np.linalg.inv(mass)
    w = 2 * np.pi * frequency

    def rate(t, v):
        drive = p["gmf"] * amplitude * np.sin(w * t) - p["gsf"] * v[0]
        root = max(1 + drive / (2 * p["idf"]), 0.0)
        current = p["idf"] * (root * root - 1)
        return inverse @ np.array([current, -v[1] / LOAD_R])

    stop = periods / frequency
    times = np.linspace(stop - 8 / frequency, stop, 801)
    solution = integrate.solve_ivp(rate, (0, stop), [0, 0], t_eval=times, max_step=1 / (40 * frequency),
                                   rtol=1e-7, atol=1e-10)
    if not solution.success:
        raise FitError(f"follower transient: {solution.message}")
    out = solution.y[1]
    return 2 * abs(np.mean(out * np.exp(-1j * w * times)))


def fit_clipping(p, cdin, amplitudes, out_amplitudes):
    """The follower current idf at which the model compresses as the follower run does at its largest drive."""
    small = out_amplitudes[0] / amplitudes[0]
    target = out_amplitudes[-1] / amplitudes[-1] / small

    def compression(idf):
        q = dict(p, idf=idf)
        return (follower_amplitude(q, cdin, amplitudes[-1]) / amplitudes[-1]
                / (follower_amplitude(q, cdin, amplitudes[0]) / amplitudes[0]))

    if target >= compression(50e-3) - 1e-4:
        return 50e-3
    low, high = 0.3e-3, 50e-3
    if compression(low) > target:
        raise FitError(f"follower compression {target:.4f} beyond the model's reach")
    return optimize.brentq(lambda idf: compression(idf) - target, low, high, xtol=1e-6)


def detector_step(amplitude, kc, nvd):
    """Settled det step of an exponential peak detector for a sine on out: nvd ln I0(kc A / nvd)."""
    z = kc * np.asarray(amplitude) / nvd
    return nvd * (np.log(special.i0e(z)) + z)


def fit_detector(amplitudes, steps):
    result = optimize.least_squares(lambda v: (detector_step(amplitudes, v[0], v[1]) - steps) * 1e3,
                                    [0.95, 0.027], bounds=([0.5, 0.01], [1.2, 0.08]))
    if not result.success:
        raise FitError(f"detector fit: {result.message}")
    return {"kc": float(result.x[0]), "nvd": float(result.x[1])}, float(np.max(np.abs(result.fun)))


def card(name, parameters):
    """One .model line for ngspice's OSDI loader."""
    fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model {name} jorna_lna {fields}"
