# Settling of a transient record

import numpy as np

from measure import MeasureError
from measure.ngdata import span

MIN_WINDOW_POINTS = 10
MAX_MOVE = 0.1


def average(time, values, low, high, path, scale=1e9, unit="ns"):
    points = span(time, low, high)
    if points.size < MIN_WINDOW_POINTS:
        raise MeasureError("%s: %d points from %.4g to %.4g %s, need at least %d"
                           % (path, points.size, low * scale, high * scale, unit, MIN_WINDOW_POINTS))
    window = time[points]
    return float(np.trapezoid(values[points], window) / (window[-1] - window[0]))


def settling(time, current, start, stop, window, band, path, name, scale=1e9, unit="ns",
             direction="from the supply"):
    """Final current over the last window before stop, and the time from start to the last exit from the band."""
    final = average(time, current, stop - window, stop, path, scale, unit)
    if final <= 0:
        raise MeasureError("%s: %s is %.4g mA, not a current %s" % (path, name, final * 1e3, direction))
    limit = band * final

    # Check that the current no longer moves, so its average is the final value
    middle = stop - window / 2
    move = (average(time, current, middle, stop, path, scale, unit)
            - average(time, current, stop - window, middle, path, scale, unit))
    if abs(move) > MAX_MOVE * limit:
        raise MeasureError("%s: %s is not settled, its average moves by %.4g %% between the halves of the "
                           "last %.4g %s" % (path, name, 100 * move / final, window * scale, unit))

    # Find the last point outside the band, and the crossing after it
    points = span(time, start, stop)
    error = np.abs(current[points] - final)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    if time[points[last]] >= stop - window:
        raise MeasureError("%s: %s is not settled, %.4g mA against a final %.4g mA at %.4g %s"
                           % (path, name, current[points[last]] * 1e3, final * 1e3,
                              time[points[last]] * scale, unit))
    before, after = points[last], points[last + 1]
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    crossing = time[before] + fraction * (time[after] - time[before])
    return final, crossing - start
