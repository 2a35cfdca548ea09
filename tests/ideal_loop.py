"""The plan's ideal loop (section 1), as a difference equation, for tests.

    u1[n+1] = u1[n] + a1 (x - v[n])          a1 = 0.25
    u2[n+1] = u2[n] + a2 (u1[n] - c v[n])    a2 = 0.5, c = 0.5
    v[n]    = sign(u2[n])                     (v = +1 when u2 >= 0)

x, u and v are normalised to full scale. Returns the decisions as bits
(1 for v = +1) and u1 before each decision is applied.
"""

import numpy as np

A1, A2, C = 0.25, 0.5, 0.5


def run(x, n, u1=0.0, u2=0.0):
    bits = np.zeros(n, dtype=int)
    u1s = np.zeros(n + 1)
    for k in range(n):
        v = 1.0 if u2 >= 0 else -1.0
        bits[k] = 1 if v > 0 else 0
        u1s[k] = u1
        u1, u2 = u1 + A1 * (x - v), u2 + A2 * (u1 - C * v)
    u1s[n] = u1
    return bits, u1s
