#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_design.py  Loop coefficients for the built delay and x2 node pole
# ----------------------------------------------------------------------------

"""The continuous-time loop, sampled, against NTF = (1 - z^-1)^2.

Time is in clock periods. DAC1 feeds the first integrator, x1' = -v. The
gm-C stage drives x2 with gm2 = 1 into the node capacitance r (C_x over C2)
and the branch of R_z = tau_z in series with C2 = 1, and DAC2 adds -beta v
at the node:

    r  dx2/dt = x1 - beta v - (x2 - v_c)/tau_z
       dv_c/dt = (x2 - v_c)/tau_z

With r = 0 the loop is a/s^2 + b/s + c with a = 1, b = tau_z + beta and
c = tau_z beta (design description, section 2). The DAC pulse is NRZ from
tau_d to 1 + tau_d. The sampled pulse response l[n] of x2, times the
quantizer's gain k, is held to n + 1, the pulse response of (1 - NTF)/NTF
for NTF = (1 - z^-1)^2, over the first samples. Without the pole the match
is exact; with it, tau_z and beta are those of the least error, and the
error left is printed.

Outside CI; it prints, it judges nothing.
"""

import argparse
import math

import numpy

SAMPLES = 24        # pulse-response samples held to the target


def expm(matrix):
    """exp(M) by scaling and squaring of a Taylor series, for small matrices."""
    norm = numpy.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    term = numpy.eye(len(matrix))
    total = term.copy()
    for order in range(1, 24):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def system(tau_z, beta, r):
    """State matrix and DAC input of (x1, x2, v_c); with r = 0, x2 follows v_c algebraically."""
    if r > 0:
        a = numpy.array([[0.0, 0.0, 0.0],
                         [1.0 / r, -1.0 / (r * tau_z), 1.0 / (r * tau_z)],
                         [0.0, 1.0 / tau_z, -1.0 / tau_z]])
        b = numpy.array([-1.0, -beta / r, 0.0])
        return a, b
    # r = 0: x2 = v_c + tau_z (x1 - beta v), so only x1 and v_c are states
    a = numpy.array([[0.0, 0.0], [1.0, 0.0]])
    b = numpy.array([-1.0, -beta])
    return a, b


def step(a, b, h, held):
    """State transition over h with the DAC held at `held`: (Phi, Gamma)."""
    n = len(a)
    augmented = numpy.zeros((n + 1, n + 1))
    augmented[:n, :n] = a * h
    augmented[:n, n] = b * h
    whole = expm(augmented)
    return whole[:n, :n], whole[:n, n] * held


def pulse_response(tau_z, beta, r, tau_d, samples=SAMPLES):
    """-x2 at t = 1..samples for a DAC pulse of 1 from tau_d to 1 + tau_d."""
    a, b = system(tau_z, beta, r)
    state = numpy.zeros(len(a))
    times = [0.0, tau_d, 1.0, 1.0 + tau_d] + [float(n) for n in range(2, samples + 1)]
    times = sorted(set(times))
    out = {}
    for start, stop in zip(times, times[1:]):
        held = 1.0 if tau_d <= start < 1.0 + tau_d else 0.0
        phi, gamma = step(a, b, stop - start, held)
        state = phi @ state + gamma
        if abs(stop - round(stop)) < 1e-12 and stop >= 1:
            n = int(round(stop))
            if r > 0:
                x2 = state[1]
            else:
                x2 = state[1] + tau_z * (state[0] - beta * (1.0 if tau_d <= stop < 1.0 + tau_d else 0.0))
            out[n] = -x2
    return numpy.array([out[n] for n in range(1, samples + 1)])


def mismatch(tau_z, beta, r, tau_d):
    """Relative rms error of k l[n] against n + 1, with the best k, and that k."""
    found = pulse_response(tau_z, beta, r, tau_d)
    target = numpy.arange(2, SAMPLES + 2, dtype=float)
    weight = 1.0 / target ** 2
    gain = float((weight * found * target).sum() / (weight * found * found).sum())
    error = math.sqrt(float((weight * (gain * found - target) ** 2).sum() / weight.sum()))
    return error, gain


def nelder_mead(function, start, scale, iterations=400):
    """Minimum of function over two variables, from start with the simplex size scale."""
    points = [numpy.array(start, dtype=float)]
    for axis in range(len(start)):
        point = numpy.array(start, dtype=float)
        point[axis] += scale[axis]
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = numpy.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = numpy.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for i in range(1, len(points)):
                    points[i] = points[0] + 0.5 * (points[i] - points[0])
                    values[i] = function(points[i])
    best = int(numpy.argmin(values))
    return points[best], values[best]


def design(tau_d, r):
    """tau_z and beta of the least mismatch at this delay and node ratio."""
    def cost(point):
        tau_z, beta = point
        if tau_z <= 0.05 or beta <= 0.05:
            return 1e9
        return mismatch(tau_z, beta, r, tau_d)[0]
    best, error = nelder_mead(cost, (0.8, 1.3), (0.1, 0.1))
    return float(best[0]), float(best[1]), error


def main():
    parser = argparse.ArgumentParser(description="Loop coefficients for a delay and an x2 node pole")
    parser.add_argument("--delay", type=float, nargs="+", default=[0.511, 0.515, 0.522, 0.533, 0.55],
                        help="sampling edge to DAC midpoint, in periods")
    parser.add_argument("--ratio", type=float, nargs="+", default=[0.0, 0.1, 0.176, 0.25],
                        help="x2 node capacitance over C2")
    arguments = parser.parse_args()
    print(f"{'tau_d':>6} {'Cx/C2':>6} {'tau_z':>7} {'beta':>7} {'b':>7} {'c':>7} {'tau_p':>7} {'error':>9}")
    for tau_d in arguments.delay:
        for r in arguments.ratio:
            tau_z, beta, error = design(tau_d, r)
            tau_p = tau_z * r / (1.0 + r)
            print(f"{tau_d:6.3f} {r:6.3f} {tau_z:7.4f} {beta:7.4f} {tau_z + beta:7.4f} {tau_z * beta:7.4f} "
                  f"{tau_p:7.4f} {error:9.2e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
