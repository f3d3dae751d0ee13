"""Tone, corner, settling, margin, noise and mean-current measurements."""
import math
import os
from pathlib import Path

# Keep the BLAS library to one thread before numpy loads. Its threads otherwise spin on every core that
# the process may use, about 0.5 CPU-seconds in each short run on eight cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def read_table(path, columns):
    """Numeric columns of an ngspice wrdata file, as a 2-D array of `columns` columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns where {columns} were expected")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table


def _check_axis(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{what}: needs at least two points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the axis must rise strictly")
    return x


def _window(t, v, start, stop):
    """Samples of v on [start, stop], with the ends interpolated."""
    t = _check_axis(t, "window")
    v = np.asarray(v)
    if len(v) != len(t):
        raise MeasureError("window: time and value differ in length")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def value_at(f, x, freq, what):
    """x interpolated at freq, which must lie inside the sweep f."""
    f = _check_axis(f, what)
    if not f[0] <= freq <= f[-1]:
        raise MeasureError(f"{what}: {freq:.4g} Hz is outside the sweep ({f[0]:.4g} to {f[-1]:.4g} Hz)")
    return float(np.interp(freq, f, x))


def tone(t, v, freq, start, stop):
    """Complex peak amplitude of the tone at freq on [start, stop], which must hold whole periods."""
    periods = (stop - start) * freq
    if freq <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"tone: {periods:.4f} periods of {freq:.4g} Hz in the window; it must be a whole number")
    times, values = _window(t, v, start, stop)
    kernel = values * np.exp(-2j * math.pi * freq * times)
    return 2 * np.trapezoid(kernel, times) / (stop - start)


def last_period(t, freq, periods=1):
    """Window of the last whole periods of freq before the end of the record, so the deck's run length sets it."""
    t = _check_axis(t, "window")
    if freq <= 0 or periods < 1:
        raise MeasureError("window: needs a positive frequency and at least one period")
    stop = float(t[-1])
    start = stop - periods / freq
    if start < t[0]:
        raise MeasureError(f"window: the run ({t[0]:.4g} to {stop:.4g} s) is shorter than {periods} period(s) of {freq:.4g} Hz")
    return start, stop


def db(ratio):
    """A voltage ratio in dB."""
    ratio = abs(ratio)
    if not ratio > 0:
        raise MeasureError("dB of a zero ratio")
    return 20 * math.log10(ratio)


def mean_window(t, x, start, stop):
    """Time-weighted mean of x over [start, stop]."""
    times, values = _window(t, x, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def settle_time(t, v, target, band, start):
    """Time from start until v last enters target +- band and stays there to the end of the run."""
    times, values = _window(t, v, start, _check_axis(t, "settle")[-1])
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(f"settle: still {values[-1] - target:+.4g} from the target at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the entry into the band
    v0, v1 = values[last] - target, values[last + 1] - target
    edge = math.copysign(band, v0)
    share = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def highpass_corner(f, h, reference):
    """Closed-loop high-pass corner of the response h(f), in Hz, found 3 dB below its value at reference.

    A stable corner shows phase lead against the pass band. Phase lag there means a pole in the right
    half plane, an unstable loop, which has no corner to report.
    """
    f = _check_axis(f, "corner")
    h = np.asarray(h, dtype=complex)
    if len(h) != len(f):
        raise MeasureError("corner: frequency and response differ in length")
    if not f[0] < reference <= f[-1]:
        raise MeasureError(f"corner: reference {reference:.4g} Hz is outside the sweep")
    band = np.interp(reference, f, np.abs(h))
    level = band / math.sqrt(2)
    below = np.nonzero((np.abs(h) < level) & (f < reference))[0]
    if len(below) == 0:
        raise MeasureError("corner: the response never falls 3 dB below its pass band in the sweep")
    index = below[-1]
    lower, upper = np.log(np.abs(h[index])), np.log(np.abs(h[index + 1]))
    share = (math.log(level) - lower) / (upper - lower)
    corner = math.exp(math.log(f[index]) + share * (math.log(f[index + 1]) - math.log(f[index])))
    band_phase = np.angle(np.interp(reference, f, h.real) + 1j * np.interp(reference, f, h.imag))
    lead = math.remainder(float(np.angle(h[index + 1])) - band_phase, 2 * math.pi)
    if lead <= 0:
        raise MeasureError(f"corner: the response lags its pass band by {math.degrees(-lead):.1f} deg at "
                           f"{corner:.4g} Hz, so its pole is in the right half plane and the loop is unstable")
    return corner


def dsb_noise_figure(output_density, source_densities, to_output, to_gates, resistance):
    """DSB noise figure in dB of a switching mixer, estimated from a held-LO .noise run.

    output_density is the total output noise (V/rtHz) at the IF, and source_densities the share of
    it from the bench's source resistors, which is no noise of the circuit and is taken out.
    to_output is the gain from the gates to the output at the IF, and to_gates the gain from the
    open-circuit source voltage to the gates at RF. The source noise is taken at 290 K.
    """
    own = output_density ** 2 - sum(density ** 2 for density in source_densities)
    if not own > 0:
        raise MeasureError("noise: the source resistors account for all of the output noise")
    if not to_output > 0 or not to_gates > 0:
        raise MeasureError("noise: a gain to the output or to the gates is zero")
    circuit = own / to_output ** 2
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * resistance * to_gates ** 2
    return 10 * math.log10((1 + circuit / source) * math.pi ** 2 / 8)


def phase_margin(f, loop):
    """Smallest phase margin in degrees of a loop gain (return ratio, positive at DC for negative feedback)."""
    f = _check_axis(f, "margin")
    loop = np.asarray(loop, dtype=complex)
    if len(loop) != len(f):
        raise MeasureError("margin: frequency and loop gain differ in length")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("margin: loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Start the phase in (-270, 90]: a loop that is positive at DC starts near 0 and one
    # with the wrong polarity near -180, which leaves it no margin.
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("margin: loop gain does not fall through one in the sweep")
    margins = []
    for index in crossings:
        share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    return float(min(margins))


def worst(values, limit):
    """The worst of values against a limit of kind 'max' (the largest) or 'min' (the smallest)."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("worst: needs finite values")
    if limit == "max":
        return max(values)
    if limit == "min":
        return min(values)
    raise MeasureError(f"worst: limit is 'max' or 'min', not {limit!r}")


def available_power_dbm(peak, sources=2, resistance=50.0):
    """Available power in dBm of `sources` sources of the given open-circuit peak voltage."""
    if peak <= 0:
        raise MeasureError("power: the peak voltage must be positive")
    return 10 * math.log10(sources * peak ** 2 / (8 * resistance) / 1e-3)


def compression_point(power_dbm, gain_db, drop=1.0):
    """Input power at which the gain has fallen `drop` dB below its value at the lowest power."""
    power = _check_axis(power_dbm, "compression")
    gain = np.asarray(gain_db, dtype=float)
    if len(gain) != len(power):
        raise MeasureError("compression: power and gain differ in length")
    target = gain[0] - drop
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"compression: gain falls only {gain[0] - gain.min():.2f} dB in the sweep")
    index = below[0]
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + share * (power[index] - power[index - 1]))
