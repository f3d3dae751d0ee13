"""Synthetic wake-up records with LO ripple."""
import math

import numpy as np

from synth import LO, write


def ripple_case(name, ripple_mv, vdd=1.2, release=0.4e-6, fast=(0.65e-6, 3.35e-6), ready=3.85e-6, start_mv=140.0,
                final_mv=4.0, tau_fast=0.5e-6, tau_slow=10e-6, stop=5e-6):
    """Wake-up record sampled four times a LO period, whose offset carries a ripple at twice the LO."""
    t = np.arange(0.0, stop, 0.25 / LO)
    edge = 0.2e-9
    pd = vdd * np.clip((release + edge - t) / edge, 0, 1)
    on = np.clip((t - fast[0]) / edge, 0, 1) * np.clip((fast[1] + edge - t) / edge, 0, 1)
    up = np.clip((t - ready) / edge, 0, 1)
    settled = np.clip(t - fast[0], 0, fast[1] - fast[0])
    slow = np.clip(t - fast[1], 0, None)
    error = start_mv * np.exp(-settled / tau_fast) * np.exp(-slow / tau_slow)
    ripple = ripple_mv * np.cos(2 * math.pi * 2 * LO * t + 0.3)
    return write(name, [t, (final_mv + error + ripple) * 1e-3, t, pd, t, vdd * on, t, vdd * up])
