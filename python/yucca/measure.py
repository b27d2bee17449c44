"""Measurements that ngspice's .meas can't make: lock-in phasors, THD, settling, phase margin."""

import sys

import numpy as np


class MeasureError(ValueError):
    """The input can't give a trustworthy figure."""


def run_command(action, args, label=""):
    """The command-line ending of the project's scripts: run action(args); a MeasureError is printed with its reason
    and gives exit status 1."""
    try:
        action(args)
    except MeasureError as error:
        print(f"error: {label}{error}", file=sys.stderr)
        return 1
    return 0


def _checked(t, *signals):
    t = np.asarray(t, float)
    arrays = [np.asarray(x) for x in signals]
    if t.ndim != 1 or len(t) < 8:
        raise MeasureError("a waveform needs at least 8 samples")
    if any(x.shape != t.shape for x in arrays):
        raise MeasureError("waveforms and their time axis differ in length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(x)) for x in arrays)):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the time axis does not rise strictly")
    return t, arrays


def resample(t, x, start, cycles, frequency, points_per_cycle=256):
    """x on a uniform grid over whole cycles from start; the transient's own steps are uneven."""
    t, (x,) = _checked(t, x)
    stop = start + cycles / frequency
    if cycles < 1 or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    count = int(round(cycles)) * points_per_cycle
    grid = start + np.arange(count) / (points_per_cycle * frequency)
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 4 * cycles:
        raise MeasureError(f"only {inside} samples in the window: the run's step is too coarse for {frequency:g} Hz")
    return grid, np.interp(grid, t, x)


def lockin(t, x, frequency, start, cycles):
    """Complex amplitude of x at frequency, over whole cycles: x ~ Re(A exp(j w t))."""
    grid, samples = resample(t, x, start, cycles, frequency)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def impedance(t, voltage, current, frequency, start, cycles):
    """Z = V/I at frequency by lock-in; the current is the one flowing into the port."""
    i = lockin(t, current, frequency, start, cycles)
    if abs(i) == 0:
        raise MeasureError("the current has no component at the test frequency")
    return lockin(t, voltage, frequency, start, cycles) / i


def thd_dbc(t, x, frequency, start, cycles, harmonics=10):
    """Total harmonic distortion of x, harmonics 2 to `harmonics`, in dB below the fundamental."""
    if harmonics < 2:
        raise MeasureError("THD needs the second harmonic at least")
    points = 4 * harmonics + 8
    grid, samples = resample(t, x, start, cycles, frequency, points)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    n = int(round(cycles))
    fundamental = spectrum[n]
    if fundamental == 0:
        raise MeasureError("the signal has no fundamental")
    rest = np.sqrt(np.sum(spectrum[[k * n for k in range(2, harmonics + 1)]] ** 2))
    return 20 * np.log10(max(rest, 1e-300) / fundamental)


def settle_time(t, x, start, tolerance, final=None, hold=0.1):
    """Time from start after which x stays within tolerance of its final value (the last sample's, unless given).

    The signal must then stay in its band for at least `hold` of the time from start to the end of the run.
    """
    t, (x,) = _checked(t, x)
    if tolerance <= 0:
        raise MeasureError("the settling band must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError("the start of settling lies outside the run")
    final = x[-1] if final is None else final
    after = t >= start
    outside = np.nonzero(after & (np.abs(x - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the signal is still outside its band at the end of the run")
    # the crossing back into the band, between the last sample outside and the next one
    t0, t1, e0, e1 = t[last], t[last + 1], abs(x[last] - final), abs(x[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) if e0 != e1 else t1
    if t[-1] - crossing < hold * (t[-1] - start):
        raise MeasureError("the signal entered its band too close to the end of the run to count as settled")
    return max(crossing - start, 0.0)


def minimum_phase(frequency, gain):
    """Phase in degrees that a stable, minimum-phase loop with this magnitude would have (Bode's gain-phase integral)."""
    u = np.log(frequency)
    level = np.log(np.abs(gain))
    slope = np.gradient(level, u)
    # the data's end slopes carry on for six decades each way
    step = np.median(np.diff(u))
    pad = int(np.ceil(6 * np.log(10) / step))
    grid = np.concatenate([u[0] - step * np.arange(pad, 0, -1), u, u[-1] + step * np.arange(1, pad + 1)])
    slopes = np.concatenate([np.full(pad, slope[0]), slope, np.full(pad, slope[-1])])
    widths = np.gradient(grid)
    phase = np.empty(len(u))
    for k, centre in enumerate(u):
        distance = np.abs(grid - centre)
        # the kernel's log singularity, integrated over the centre sample's own width
        kernel = np.where(distance > step / 2, np.log(1 / np.tanh(np.maximum(distance, step / 2) / 2)), np.log(4 * np.e / step))
        phase[k] = np.sum(slopes * kernel * widths) / np.pi
    return np.degrees(phase)


def phase_margin(frequency, loop_gain, lead_limit=30.0):
    """Phase margin in degrees of a negative-feedback loop gain T(jw) (T = -returned/injected), and its crossover.

    The margin is read at every crossing of |T| = 1, downward and upward: a loop whose gain starts below 1 at the
    lowest frequency and rises through 1 in band (the port loop at alpha 0.7) crosses twice. At each crossing it
    is the phase's distance from -180 degrees, 180 - |phase|, the phase being the minimum-phase phase of the loop's
    magnitude plus the loop's lead over it, so a lag past -180 degrees gives a negative margin. The least margin and its crossing are returned.

    The loop must be open-loop stable up to a decade above its last downward crossing: a phase that leads the
    minimum-phase phase of its own magnitude by more than lead_limit degrees anywhere there means a pole in the
    right half-plane (or positive feedback), and then no margin is read. A loop that never reaches 1 has no
    margin to read and is refused, as is one still above 1 at the highest frequency swept.
    """
    f = np.asarray(frequency, float)
    gain = np.asarray(loop_gain, complex)
    if f.ndim != 1 or len(f) < 16 or gain.shape != f.shape:
        raise MeasureError("a loop gain needs at least 16 points on one frequency axis")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the loop gain holds a value that is not finite, or its frequencies do not rise")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is exactly zero somewhere")
    magnitude = np.abs(gain)
    if np.max(magnitude) <= 1:
        raise MeasureError("the loop gain never reaches 1 in the sweep, so it has no crossover")
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain is still above 1 at the highest frequency swept")
    above = magnitude >= 1
    crossings_at = np.nonzero(above[:-1] != above[1:])[0]
    last_down = max(k for k in crossings_at if above[k])
    checked_to = f[last_down + 1] * 10
    if checked_to > f[-1]:
        raise MeasureError(f"the sweep ends at {f[-1]:.3g} Hz, short of a decade above the last crossing ({checked_to:.3g} Hz)")
    # the phase is read against the minimum-phase phase of the loop's own magnitude, which is smooth: its lead is
    # taken within -180 to 180 degrees at each point, so a notch between two sweep points cannot unwrap it a turn off
    reference = minimum_phase(f, gain)
    lead = (np.degrees(np.angle(gain)) - reference + 180) % 360 - 180
    phase = reference + lead
    if abs(lead[0]) > lead_limit:
        raise MeasureError(f"the loop's sign is wrong at the lowest frequency: its phase is {lead[0]:.0f} degrees off the minimum-phase value")
    checked = f <= checked_to
    if np.max(lead[checked]) > lead_limit:
        worst = int(np.argmax(np.where(checked, lead, -np.inf)))
        raise MeasureError(f"the open loop is not stable: its phase leads the minimum-phase value by {lead[worst]:.0f} degrees at {f[worst]:.3g} Hz")
    margins, crossings = [], []
    for k in crossings_at:
        weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossings.append(np.exp(np.log(f[k]) + weight * (np.log(f[k + 1]) - np.log(f[k]))))
        margins.append(180 - abs(phase[k] + weight * (phase[k + 1] - phase[k])))
    worst = int(np.argmin(margins))
    return margins[worst], crossings[worst]
