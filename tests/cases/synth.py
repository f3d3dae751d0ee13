"""Synthetic signals with known answers for the measurement tests."""
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent / "generated"
RF, LO, IF = 2.45e9, 2.44e9, 10e6


def times(stop, step, seed=1):
    """A rising time axis with uneven steps, as a simulator's would be."""
    generator = np.random.default_rng(seed)
    count = int(stop / step)
    steps = step * (0.5 + generator.random(count))
    axis = np.concatenate(([0.0], np.cumsum(steps)))
    axis = axis[axis < stop]
    return np.append(axis, stop)


def write(name, columns):
    FOLDER.mkdir(exist_ok=True)
    path = FOLDER / name
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def mixer_case(name, gate_mv, if_mv, offset_mv, stop=300e-9):
    """Gate tone at RF, IF tone with a DC offset and LO feedthrough."""
    t = times(stop, 20e-12)
    gates = gate_mv * 1e-3 * np.sin(2 * math.pi * RF * t + 0.3)
    output = (offset_mv + if_mv * np.sin(2 * math.pi * IF * t - 1.1) + 3 * np.sin(2 * math.pi * LO * t)) * 1e-3
    return write(name, [t, gates, t, output])


def highpass_case(name, corner_hz, band_gain, right_half=False):
    """First-order closed-loop high-pass; right_half puts its pole in the right half plane."""
    f = np.logspace(0, 8, 321)
    s = 2j * math.pi * f
    pole = 2 * math.pi * corner_hz
    h = band_gain * s / (s - pole) if right_half else band_gain * s / (s + pole)
    return write(name, [f, h.real, h.imag])


def loop_case(name, dc_gain, poles_hz):
    """Return ratio with a DC gain and real poles."""
    f = np.logspace(0, 10, 1001)
    loop = np.full(len(f), dc_gain, dtype=complex)
    for pole in poles_hz:
        loop /= 1 + 1j * f / pole
    return write(name, [f, loop.real, loop.imag])


def settle_case(name, start, final, tau, release, stop=400e-9):
    """Exponential approach from `start` to `final` after a release time."""
    t = times(stop, 0.5e-9)
    value = np.where(t < release, start, final + (start - final) * np.exp(-(t - release) / tau))
    return write(name, [t, value])


def supply_case(name, mean_amps, ripple_amps, stop=400e-9):
    """Supply current with an LO-rate ripple around its mean (negative, as ngspice gives it)."""
    t = times(stop, 8e-12)
    current = -(mean_amps + ripple_amps * np.sin(2 * math.pi * LO * t))
    return write(name, [t, current])


def garbled_case(name):
    FOLDER.mkdir(exist_ok=True)
    path = FOLDER / name
    path.write_text("0.0 1.0 0.0 2.0\n1e-9 1.1 1e-9 nonsense\n")
    return path


def wake_case(name, vdd=1.2, release=0.4e-6, fast=(0.65e-6, 3.35e-6), ready=3.85e-6, start_mv=140.0,
              final_mv=4.0, tau_fast=0.5e-6, tau_slow=10e-6, stop=5e-6):
    """Wake-up record: pd falls, fast pulses, READY rises, the offset decays fast then slowly."""
    t = times(stop, 1e-9)
    edge = 0.2e-9
    pd = vdd * np.clip((release + edge - t) / edge, 0, 1)
    on = np.clip((t - fast[0]) / edge, 0, 1) * np.clip((fast[1] + edge - t) / edge, 0, 1)
    up = np.clip((t - ready) / edge, 0, 1)
    settled = np.clip(t - fast[0], 0, fast[1] - fast[0])
    slow = np.clip(t - fast[1], 0, None)
    error = start_mv * np.exp(-settled / tau_fast) * np.exp(-slow / tau_slow)
    return write(name, [t, (final_mv + error) * 1e-3, t, pd, t, vdd * on, t, vdd * up])
