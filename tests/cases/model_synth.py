"""Synthetic records with known answers for the model extraction tests."""
import math

import numpy as np

from synth import times, write

LO = 2.44e9


def quad_case(name, eta, test_amplitude=40e-6, stop=35e-9):
    """Test current at 2.48 GHz and the held outputs' 40 MHz IF current for a known efficiency, with LO ripple."""
    t = times(stop, 5e-12)
    test = test_amplitude * np.sin(2 * math.pi * 2.48e9 * t + 0.4)
    held = (2 / math.pi * eta * test_amplitude * np.sin(2 * math.pi * 40e6 * t + 1.2)
            + 30e-6 * np.sin(2 * math.pi * 2 * LO * t) + 2e-6)
    return write(name, [t, test, t, held])


def load_case(name, resistance, impedance, current=10e-6, tone=5e-6, stop=120e-9):
    """DC and 10 MHz test currents on the outputs and the output they give, with LO ripple."""
    t = times(stop, 10e-12)
    test = current + tone * np.sin(2 * math.pi * 10e6 * t)
    vout = (current * resistance + abs(impedance) * tone * np.sin(2 * math.pi * 10e6 * t + np.angle(impedance))
            + 3e-3 * np.sin(2 * math.pi * 2 * LO * t))
    return write(name, [t, test, t, vout])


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
