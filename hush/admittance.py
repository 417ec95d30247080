import cmath
import math
from typing import NamedTuple

Z0 = 50.0


class InputNode(NamedTuple):
    """Capacitances (F) and Rf (ohm) at the input, with the gains A = vy/vx and s = va/vx at the frequency."""

    gate: float  # Mi's gate to its source and bulk, intrinsic and overlap
    miller: float  # Mi's gate to drain with the x-y wiring
    rf: float
    divider: float  # Cf2 with the x-a wiring
    wire: float  # x to vss and the quiet nets
    cin: float
    pad: float  # rf_in to vss
    gain: complex
    suppression: complex


def _check(node):
    for name, value in node._asdict().items():
        if not cmath.isfinite(value):
            raise ValueError(f"{name} is {value}, not a finite number")
    for name in ("gate", "miller", "divider", "wire", "cin", "pad"):
        if getattr(node, name) < 0:
            raise ValueError(f"{name} is negative")
    if node.rf <= 0 or node.cin <= 0:
        raise ValueError("Rf and Cin must be positive")


def terms(node, frequency):
    """Each branch's admittance (S) at x, per volt at x."""
    _check(node)
    if not frequency > 0:
        raise ValueError("the frequency must be positive")
    jw = 2j * math.pi * frequency
    lift = 1 - node.gain
    return {
        "gate": jw * node.gate,
        "wire": jw * node.wire,
        "miller": jw * node.miller * lift,
        "rf": lift / node.rf,
        "divider": jw * node.divider * (1 - node.suppression),
    }


def input_admittance(node, frequency):
    """Admittance at rf_in: the pad capacitance beside Cin in series with the sum of the terms at x."""
    at_x = sum(terms(node, frequency).values())
    jw = 2j * math.pi * frequency
    return jw * node.pad + 1 / (1 / (jw * node.cin) + 1 / at_x)


def reflection_db(admittance, z0=Z0):
    if not cmath.isfinite(admittance):
        raise ValueError(f"admittance {admittance} is not finite")
    gamma = abs((1 - z0 * admittance) / (1 + z0 * admittance))
    return 20 * math.log10(gamma) if gamma > 0 else -math.inf
