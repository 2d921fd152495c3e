import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: input holds NaN or infinite values")


def _increasing(name, time):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time or frequency axis is not strictly increasing")


# SAMPLING

def value_at(time, value, moment):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    _finite("value_at", time, value)
    _increasing("value_at", time)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"value_at: {moment:g} lies outside the trace ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(moment, time, value))


def crossings(time, value, level, direction):
    """Interpolated times at which value passes level, upward for direction
    +1 and downward for -1."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    _finite("crossings", time, above)
    if direction > 0:
        index = np.nonzero((above[:-1] <= 0) & (above[1:] > 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# TEMPERATURE COEFFICIENT

def merge_temperatures(temperature, *columns, tolerance=1e-6):
    """Sort a sweep by temperature. A temperature that appears twice is kept
    once if its values agree within tolerance and refused otherwise."""
    temperature = np.asarray(temperature, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    for column in columns:
        if column.shape != temperature.shape:
            raise MeasurementError("tempco: temperature and value vectors differ in length")
    _finite("tempco", temperature, *columns)

    order = np.argsort(temperature, kind="stable")
    temperature = temperature[order]
    columns = [column[order] for column in columns]

    keep = np.ones(len(temperature), dtype=bool)
    for index in np.nonzero(np.diff(temperature) == 0)[0]:
        for column in columns:
            if abs(column[index + 1] - column[index]) > tolerance:
                raise MeasurementError(f"tempco: {temperature[index]:g} C appears twice with different values")
        keep[index + 1] = False
    return (temperature[keep], *[column[keep] for column in columns])


def box_tempco(temperature, value, span=(-40.0, 125.0), tolerance=0.01):
    """Box-method temperature coefficient in ppm/C over span. Points outside
    span are left out, and the sweep must reach both ends of span."""
    low, high = span
    temperature, value = merge_temperatures(temperature, value)
    if len(temperature) < 3:
        raise MeasurementError(f"tempco: {len(temperature)} temperatures, at least 3 are needed")
    if temperature[0] > low + tolerance or temperature[-1] < high - tolerance:
        raise MeasurementError(f"tempco: sweep covers {temperature[0]:g} to {temperature[-1]:g} C, "
                               f"not the full {low:g} to {high:g} C")

    inside = (temperature >= low - tolerance) & (temperature <= high + tolerance)
    value = value[inside]
    if len(value) < 3:
        raise MeasurementError("tempco: fewer than 3 points inside the span")
    mean = value.mean()
    if mean <= 0:
        raise MeasurementError(f"tempco: mean value {mean:g} is not positive")
    return float((value.max() - value.min()) / (mean * (high - low)) * 1e6)


# SETTLING

def _release(name, time, value, start, end, window):
    """The trace as arrays and its final value at end, which must lie in window,
    so that a trace hung at zero or half way can never pass."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(name, time, value)
    _increasing(name, time)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"{name}: window {start:g} to {end:g} s is not inside the trace")

    final = value_at(time, value, end)
    if not window[0] <= final <= window[1]:
        raise MeasurementError(f"{name}: final value {final:.4f} V at {end * 1e6:.3f} us is outside "
                               f"{window[0]:g} to {window[1]:g} V")
    return time, value, final


def settling_time(time, value, start, end, window=(1.15, 1.27), band=0.005):
    """Time from start until value last leaves the band of +-band times the
    final value, which is the value at end."""
    time, value, final = _release("settling", time, value, start, end, window)

    # Window samples with interpolated ends
    inner = (time > start) & (time < end)
    t = np.concatenate(([start], time[inner], [end]))
    v = np.concatenate(([value_at(time, value, start)], value[inner], [final]))
    excess = np.abs(v - final) - band * abs(final)

    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        raise MeasurementError("settling: trace is inside the band from the start, no settling event seen")
    last = outside[-1]
    if last >= len(t) - 2:
        raise MeasurementError("settling: trace does not enter the band before the end of the window")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def excursions(time, value, start, end, window=(1.15, 1.27)):
    """Overshoot and later undershoot of a release, each in percent of the
    final value at end. The overshoot is the highest point after start. The
    undershoot is the lowest point after the trace first reaches its final
    value, and is zero when it never comes back below it."""
    time, value, final = _release("excursions", time, value, start, end, window)

    inner = (time > start) & (time <= end)
    v = np.concatenate((value[inner], [final]))
    peak = (v.max() - final) / final * 100.0
    reached = np.nonzero(v >= final)[0][0]
    dip = max(0.0, (final - v[reached:].min()) / final * 100.0)
    return float(peak), float(dip)


# SUPPLY REJECTION

def _rejection_db(vdd, vref):
    vdd = np.abs(np.asarray(vdd))
    vref = np.abs(np.asarray(vref))
    _finite("psrr", vdd, vref)
    if np.any(vref == 0) or np.any(vdd == 0):
        raise MeasurementError("psrr: zero ac magnitude at VDD or VREF, the stimulus is not connected")
    return 20 * np.log10(vdd / vref)


def psrr_db(frequency, vdd, vref, at):
    """Rejection 20 log10 |vdd / vref| at frequency at, interpolated in dB
    against log frequency."""
    frequency = np.real(np.asarray(frequency))
    _increasing("psrr", frequency)
    if frequency[0] <= 0:
        raise MeasurementError("psrr: frequencies must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"psrr: {at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    rejection = _rejection_db(vdd, vref)
    return float(np.interp(np.log10(at), np.log10(frequency), rejection))


def psrr_dc_db(frequency, vdd, vref, highest=10.0):
    """Rejection at the lowest frequency of the sweep, which must be at or
    below highest."""
    frequency = np.real(np.asarray(frequency))
    _increasing("psrr", frequency)
    if frequency[0] > highest:
        raise MeasurementError(f"psrr: sweep starts at {frequency[0]:g} Hz, above {highest:g} Hz")
    return float(_rejection_db(vdd, vref)[0])


# LOOP GAIN

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T by Tian's method (Tian, Visvanathan, Hantgan and Kundert,
    "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001).

    The loop is cut at one wire and two probes are placed at the cut. One
    side of the cut is called node A, the other node B.

    * Vprobe is a 0 V source with its positive terminal on A and its
      negative terminal on B (`Vprobe A B dc 0 ac ...`).
    * Iprobe is a current source that drives current into A from ground
      (`Iprobe 0 A dc 0 ac ...`).
    * Run 1 has Vprobe at ac 1 and Iprobe at ac 0. Run 2 has Vprobe at
      ac 0 and Iprobe at ac 1.
    * v is the ac voltage of node A, i is the ac current of Vprobe as
      ngspice reports it (i(Vprobe), flowing from A through the source
      to B). v1 and i1 come from run 1, v2 and i2 from run 2.

    Then T = X / (1 - X) with X = 2 (i1 v2 - v1 i2) + v1 + i2. In terms of
    the admittance matrix of the circuit seen from A and B this is
    T = (y_AB + y_BA) / (y_AA + y_BB), which does not depend on which side
    of the cut is called A, and 1 + T is zero at the closed-loop poles.
    T is the return ratio, so a negative-feedback loop has T positive and
    real at low frequency.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    _finite("loop gain", v1, i1, v2, i2)
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(x == 1):
        raise MeasurementError("loop gain: probe data give a singular loop gain")
    return x / (1 - x)


def phase_margin(frequency, loop_gain, low_phase_limit=90.0):
    """Phase margin 180 + arg T in degrees and the crossover frequency in Hz,
    at the lowest frequency where |T| falls through 1. The phase is
    unwrapped from the lowest frequency, where it must lie within
    low_phase_limit of 0 (negative feedback)."""
    frequency = np.real(np.asarray(frequency))
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _finite("phase margin", frequency, loop_gain)
    _increasing("phase margin", frequency)
    if frequency[0] <= 0:
        raise MeasurementError("phase margin: frequencies must be positive")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > low_phase_limit:
        raise MeasurementError(f"phase margin: loop gain phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                               "so the loop is not negative feedback there (or the probes are reversed)")

    magnitude = np.abs(loop_gain)
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise MeasurementError(f"phase margin: |T| never falls through 1 (it spans {magnitude.min():.3g} "
                               f"to {magnitude.max():.3g})")
    k = falling[0]
    if magnitude[k + 1] == 0:
        raise MeasurementError("phase margin: |T| drops to zero at the crossing")

    # Interpolate in log |T| against log f, then phase against log f
    log_f = np.log10(frequency[k:k + 2])
    log_t = np.log10(magnitude[k:k + 2])
    fraction = log_t[0] / (log_t[0] - log_t[1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180.0 + phase_at), float(crossover)
