"""Resistance of drawn strap paths from the kit's sheet and via figures."""

# SHEET RESISTANCE, ohm per square, typical
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (CONDUCTOR ... RPSQ);
# the same in libs.tech/magic/ihp-sg13g2-extract.tech ("resist (allmN)/metalN", milliohm)
SHEET = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# RESISTANCE PER CUT, ohm, typical
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (VIA ... RPV);
# the same in libs.tech/magic/ihp-sg13g2-extract.tech ("contact viaN", milliohm)
VIA = {
    "Cont": 17.0,
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,
    "TopVia2": 1.1,
}


def strap(metals, length, width):
    """One straight piece: the given metals stacked in parallel, each length x width (um)."""
    if isinstance(metals, str):
        metals = [metals]
    if length < 0 or width <= 0:
        raise ValueError(f"bad strap {length} x {width} um")
    if not metals:
        raise ValueError("strap with no metal")
    squares = length / width
    conductance = sum(1.0 / (SHEET[metal] * squares) if squares > 0 else float("inf") for metal in metals)
    return 0.0 if conductance == float("inf") else 1.0 / conductance


def vias(via, count):
    """An array of count cuts in parallel."""
    if count < 1:
        raise ValueError(f"{via} array with {count} cuts")
    return VIA[via] / count


def parallel(*ohms):
    return 1.0 / sum(1.0 / r for r in ohms)


def path_ohms(pieces):
    """Series resistance of a path: (metal or metals, length, width) straps and (via, count) arrays."""
    total = 0.0
    for piece in pieces:
        if len(piece) == 3:
            total += strap(*piece)
        elif len(piece) == 2:
            total += vias(*piece)
        else:
            raise ValueError(f"not a strap or a via array: {piece!r}")
    return total
