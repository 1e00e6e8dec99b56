"""Behavioural oscillator and feedback divider fitted to the ring's own bench at one corner."""

import math

import numpy

AMPLITUDE_RATE = 2e8
HOLD = 1e-9


def fit(points):
    """Coefficients (c0, c1, c2) of f = c0 + c1·vd + c2·vd² through the measured (vd, Hz) points."""
    vd = numpy.array([point[0] for point in points], dtype=float)
    frequency = numpy.array([point[1] for point in points], dtype=float)
    if vd.size < 3 or numpy.unique(vd).size < 3:
        raise ValueError("a quadratic fit needs three distinct vd points")
    c2, c1, c0 = numpy.polyfit(vd, frequency, 2)
    return float(c0), float(c1), float(c2)


def subcircuit(coefficients, ratio, start, name="osc_fit", reset=False):
    """Quadrature oscillator at f(vd)/N whose rising zero crossings are the fb edges.

    Until HOLD the state is held at start = (x, y), which sets the phase without an .ic, and the
    edge is held low, so that no gate sits at mid-rail in the operating point. With reset the
    subcircuit has a pin rst after fb, and the state is also held at start while rst is high, as
    the divider restarts when div_rst falls."""
    c0, c1, c2 = coefficients
    x0, y0 = start
    pins = "vcp vcn fb rst vdd12 vss" if reset else "vcp vcn fb vdd12 vss"
    held = f"max(time < {HOLD:g}, V(rst) > V(vdd12)/2)" if reset else f"(time < {HOLD:g})"
    return f""".subckt {name} {pins}
Bvd vd vss V = max(-0.6, min(0.6, V(vcp) - V(vcn)))
Bw w vss V = ({c0:.9e} + {c1:.9e}*V(vd) + {c2:.9e}*V(vd)*V(vd))/{ratio}
Bx vss x I = 1p*(-6.283185307*V(w)*V(y) + {AMPLITUDE_RATE:g}*(1 - V(x)*V(x) - V(y)*V(y))*V(x)) + 1*({x0:.9f} - V(x))*{held}
By vss y I = 1p*(6.283185307*V(w)*V(x) + {AMPLITUDE_RATE:g}*(1 - V(x)*V(x) - V(y)*V(y))*V(y)) + 1*({y0:.9f} - V(y))*{held}
Cx x vss 1p
Cy y vss 1p
Bedge edge vss V = V(vdd12)*(0.5 + 0.5*tanh(V(y)/0.02))*(time > {HOLD:g})
Xbuf fb edge vdd12 vss sg13g2_buf_1
.ends {name}
"""


def initial_phase(first_edge, frequency, start=HOLD):
    """(x, y) held until start that put the first rising zero crossing of y at first_edge."""
    theta = -2 * math.pi * frequency * (first_edge - start)
    return math.cos(theta), math.sin(theta)
