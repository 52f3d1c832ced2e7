# ============================================================================
# ac.py                     bandpass f0, Q and peak gain
# ============================================================================

import numpy as np

from measure import data

HALF_POWER_DB = 10 * np.log10(2)


def interpolate(decade, level, target, first, second):
    share = (target - level[first]) / (level[second] - level[first])
    return decade[first] + share * (decade[second] - decade[first])


def peak(frequency, magnitude, name, column):
    """Peak in log f and half-power points of a response with one peak."""
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise data.MeasureError(f"frequency and {column} must be positive")
    decade = np.log10(frequency)
    level = 20 * np.log10(magnitude)

    # peak, parabola in log f
    top = int(np.argmax(level))
    if top in (0, len(level) - 1):
        raise data.MeasureError(f"{name} peak at the end of the sweep ({frequency[top]:g} Hz)")
    curve = np.polyfit(decade[top - 1:top + 2], level[top - 1:top + 2], 2)
    if curve[0] >= 0:
        raise data.MeasureError(f"{name} peak near {frequency[top]:g} Hz is flat")
    centre = -curve[1] / (2 * curve[0])
    top_level = np.polyval(curve, centre)

    # half-power points
    edge = top_level - HALF_POWER_DB
    below = np.flatnonzero(level[:top] < edge)
    above = top + 1 + np.flatnonzero(level[top + 1:] < edge)
    if not below.size or not above.size:
        raise data.MeasureError(f"a -3 dB point of the {name} lies outside the sweep")
    low = interpolate(decade, level, edge, below[-1], below[-1] + 1)
    high = interpolate(decade, level, edge, above[0] - 1, above[0])
    return {"decade": decade, "level": level, "centre": centre, "peak": top_level, "edge": edge,
            "low": low, "high": high, "below": below[-1], "above": above[0]}


def measure(frequency, bandpass):
    found = peak(frequency, bandpass, "bandpass", "bp_mag")
    f0 = 10 ** found["centre"]
    bandwidth = 10 ** found["high"] - 10 ** found["low"]
    return {"f0_hz": f0, "q": f0 / bandwidth, "q_inverse": bandwidth / f0,
            "peak_gain": 10 ** (found["peak"] / 20)}


def main(arguments):
    options = data.parser().parse_args(arguments)
    frequency, bandpass, _ = data.load(options, "ac.dat", ["frequency", "bp_mag", "lp_mag"])
    return measure(frequency, bandpass)


if __name__ == "__main__":
    data.run(main)
