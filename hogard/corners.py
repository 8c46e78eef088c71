"""Coil quality factor at each corner"""

# The coil's series loss rises with temperature, so every corner at 125 C runs the weakest tank
# (Q 10) and every corner at 27 C or -40 C runs Q 12
COIL_Q = {
    "tt": 12.0,
    "ss": 10.0,
    "ff": 12.0,
    "ss_cold": 12.0,
    "ff_hot_low": 10.0,
    "ss_passive_low": 10.0,
    "ff_passive_high": 12.0,
}


def coil_q(corner):
    """Q at 3.2 GHz that hogard_coil runs at a sign-off or crossing corner."""
    try:
        return COIL_Q[corner]
    except (KeyError, TypeError):
        raise ValueError(f"no coil Q for corner {corner!r}: expected one of {', '.join(COIL_Q)}") from None


def coil_q_at(temp):
    """Q at 3.2 GHz at one of the specification's temperatures, for a row that runs a corner at
    another temperature than its own."""
    for known, q in ((-40.0, 12.0), (27.0, 12.0), (125.0, 10.0)):
        if float(temp) == known:
            return q
    raise ValueError(f"no coil Q at {temp} C: expected -40, 27 or 125 C")
