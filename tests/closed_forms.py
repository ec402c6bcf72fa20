"""Closed forms that the measurement tests compare with."""

import numpy as np

def lowpass_corner(f0, q, f_low):
    # |D(u)|^2 = 2 |D(u_low)|^2 with u = (f/f0)^2 gives u^2 - (2 - 1/q^2) u + 1 - 2 |D(u_low)|^2 = 0
    a = 2 - 1 / q**2
    u_low = (f_low / f0) ** 2
    d_low = (1 - u_low) ** 2 + u_low / q**2
    return f0 * np.sqrt((a + np.sqrt(a * a - 4 * (1 - 2 * d_low))) / 2)
