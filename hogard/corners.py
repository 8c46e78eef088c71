"""Coil quality factor at each corner"""

# Q 10 is the weakest tank and runs at ss; tt and ff run Q 12
COIL_Q = {"tt": 12.0, "ss": 10.0, "ff": 12.0}


def coil_q(corner):
    """Q at 3.2 GHz that hogard_coil runs at a sign-off corner (tt, ss or ff)."""
    try:
        return COIL_Q[corner]
    except (KeyError, TypeError):
        raise ValueError(f"no coil Q for corner {corner!r}: expected one of {', '.join(COIL_Q)}") from None
