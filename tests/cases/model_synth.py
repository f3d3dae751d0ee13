"""Synthetic records with known answers for the model extraction tests."""
import math

import numpy as np

from synth import times, write

LO = 2.44e9


def running_case(name, conversion, r_run, current=5e-6, stop=35e-9):
    """Gate tone at 2.48 GHz, and the output's 40 MHz IF, test-current offset and LO ripple."""
    t = times(stop, 5e-12)
    vin = 1e-3 * np.sin(2 * math.pi * 2.48e9 * t + 0.4)
    vout = (2 * current * r_run + 4e-3 * np.sin(2 * math.pi * LO * t)
            + conversion * 1e-3 * np.sin(2 * math.pi * 40e6 * t + 1.2))
    return write(name, [t, vin, t, vout])


def startup_case(name, tau, release, before, after, step_volts, edge, stop=330e-9):
    """Supply current rising with one time constant after release, and a filter step at edge."""
    t = times(stop, 0.1e-9)
    supply = np.where(t < release, before, after + (before - after) * np.exp(-(t - release) / tau))
    filter_difference = 1e-6 * t / stop + np.where(t < edge, 0.0, step_volts)
    return write(name, [t, supply, t, filter_difference])


def lowpass_case(name, pole_hz, gain=1.0):
    f = np.logspace(0, 8, 161)
    h = gain / (1 + 1j * f / pole_hz)
    return write(name, [f, h.real, h.imag])
