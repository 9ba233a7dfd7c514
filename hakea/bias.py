"""Bias start-up measurements: settling into a band, window means and steps."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that a measurement cannot use: garbled, too short or never settled."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform has a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards")
    return time, value


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop], with the ends interpolated."""
    time, value = _checked(time, value)
    if not stop > start:
        raise MeasurementError(f"window stop {stop:.4g} is not after its start {start:.4g}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def settle_time(time, value, final, band, start):
    """Time from `start` until the waveform enters |value - final| <= band for good.

    The band must hold from the returned moment to the run's last point, and the crossing is
    interpolated between samples. A waveform that ends outside the band fails."""
    time, value = _checked(time, value)
    if not band > 0:
        raise MeasurementError(f"settling band must be positive, got {band!r}")
    if not np.isfinite(final):
        raise MeasurementError("final value is not finite")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4g} s lies outside the run")
    error = np.abs(value - final)
    if error[-1] > band:
        raise MeasurementError(f"the waveform ends {error[-1]:.3g} from its final value, outside the {band:.3g} band")
    outside = np.nonzero((error > band) & (time >= start))[0]
    if outside.size == 0:
        if np.interp(start, time, error) <= band:
            return 0.0
        outside = np.array([np.searchsorted(time, start)])
    k = outside[-1]
    # the last sample outside and the first inside bracket the entry
    span = error[k] - error[k + 1]
    fraction = (error[k] - band) / span if span > 0 else 0.0
    entry = time[k] + fraction * (time[k + 1] - time[k])
    return float(max(entry, start) - start)


def exponential_tail(time, value, final, start, stop):
    """(error at start, time constant) of value - final fitted as one exponential over [start, stop].

    The fit is a line through log|error|. An error that changes sign, or a fit whose worst
    residual is over a tenth of the error at the window's end, fails."""
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than 10 points between {start:.4g} and {stop:.4g} s")
    error = value[inside] - final
    if not (np.all(error > 0) or np.all(error < 0)):
        raise MeasurementError("the error changes sign inside the tail window")
    size = np.abs(error)
    slope, intercept = np.polyfit(time[inside] - start, np.log(size), 1)
    if not slope < 0:
        raise MeasurementError(f"the tail does not decay (rate {slope:.3g}/s)")
    model = np.exp(intercept + slope * (time[inside] - start))
    if np.max(np.abs(model - size)) > 0.1 * size[-1]:
        raise MeasurementError("the tail is not one exponential")
    return float(np.sign(error[0]) * np.exp(intercept)), float(-1.0 / slope)


def entry_time(amplitude, tau, band):
    """Time after the tail window's start at which amplitude * exp(-t / tau) falls to band."""
    if not (tau > 0 and band > 0 and np.isfinite(amplitude)):
        raise MeasurementError("an entry time needs a positive time constant and band")
    return float(max(0.0, tau * np.log(abs(amplitude) / band)))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a slope needs three or more finite, paired points")
    if np.ptp(x) == 0:
        raise MeasurementError("a slope needs more than one x value")
    return float(np.polyfit(x, y, 1)[0])


def step(time, value, moment, before, after, width):
    """Mean over [moment + after, moment + after + width] minus the mean over [moment - before - width, moment - before]."""
    if not (before >= 0 and after >= 0 and width > 0):
        raise MeasurementError("step windows need before, after >= 0 and a positive width")
    late = window_mean(time, value, moment + after, moment + after + width)
    early = window_mean(time, value, moment - before - width, moment - before)
    return late - early


def relative_error_pct(value, final):
    """(value - final) / final in percent."""
    if not (np.isfinite(value) and np.isfinite(final)) or final == 0:
        raise MeasurementError(f"cannot compare {value!r} with a final value of {final!r}")
    return 100.0 * (value - final) / final
