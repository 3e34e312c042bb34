import math
from numbers import Real

from ..kit import KitError

# corner formulas of the PGA in "A 760 nW, 180 nm CMOS Fully-Analog Voice Activity
# Detection System for Domestic Environment", Section III-A


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def low_pass_corner(c_i, r_i) -> float:
    """Upper -3 dB corner 1/(2 pi R_I C_I) in Hz, from C_I in F and R_I in ohm."""
    return 1 / (2 * math.pi * _positive("r_i", r_i) * _positive("c_i", c_i))


def high_pass_corner(c_f, r_f_sw) -> float:
    """Lower -3 dB corner 1/(2 pi C_F R_F,SW) in Hz, from C_F in F and R_F,SW in ohm."""
    return 1 / (2 * math.pi * _positive("c_f", c_f) * _positive("r_f_sw", r_f_sw))


def switched_resistance(r_f, closed, open) -> float:
    """Mean resistance R_F (S_C + S_O) / S_C of R_F behind a switch that is closed
    for S_C and open for S_O in every period (times or counts of clock periods)."""
    closed = _positive("closed", closed)
    return _positive("r_f", r_f) * (closed + _positive("open", open)) / closed
