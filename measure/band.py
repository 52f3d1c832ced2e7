# ============================================================================
# band.py                   band filter centre, peak, band and skirts
# ============================================================================

import numpy as np

from measure import ac, data

HALF_POWER_DB = 10 * np.log10(2)

# The skirts are read at a quarter and four times the measured centre
# frequency, not at the sections' f0 or the setting's nominal one. The centre
# moves with the part and the corner, while the peak of tau*s/D(s)^2 sits
# at a fixed share of f0 only for one Q, so the bounds are derived at these
# same points.
SKIRT = 4.0


def measure(frequency, band):
    if np.any(frequency <= 0) or np.any(band <= 0):
        raise data.MeasureError("frequency and band_mag must be positive")
    decade = np.log10(frequency)
    level = 20 * np.log10(band)

    # peak, parabola in log f
    top = int(np.argmax(level))
    if top in (0, len(level) - 1):
        raise data.MeasureError(f"band peak at the end of the sweep ({frequency[top]:g} Hz)")
    curve = np.polyfit(decade[top - 1:top + 2], level[top - 1:top + 2], 2)
    if curve[0] >= 0:
        raise data.MeasureError(f"band peak near {frequency[top]:g} Hz is flat")
    centre = -curve[1] / (2 * curve[0])
    peak = np.polyval(curve, centre)

    # half-power points
    edge = peak - HALF_POWER_DB
    below = np.flatnonzero(level[:top] < edge)
    above = top + 1 + np.flatnonzero(level[top + 1:] < edge)
    if not below.size or not above.size:
        raise data.MeasureError("a -3 dB point of the band lies outside the sweep")
    low = 10 ** ac.interpolate(decade, level, edge, below[-1], below[-1] + 1)
    high = 10 ** ac.interpolate(decade, level, edge, above[0] - 1, above[0])

    # skirts, linear in log f between points
    skirts = {}
    for name, point in (("low", centre - np.log10(SKIRT)), ("high", centre + np.log10(SKIRT))):
        if not decade[0] <= point <= decade[-1]:
            raise data.MeasureError(f"{10 ** point:g} Hz, the {name} skirt point, lies outside the sweep")
        skirts[name] = peak - float(np.interp(point, decade, level))

    # a second peak or a shoulder above the half-power level is no band
    outside = np.concatenate((level[:below[-1] + 1], level[above[0]:]))
    if np.any(outside >= edge):
        raise data.MeasureError("the band rises above its -3 dB level again outside its band")

    f_centre = 10 ** centre
    return {"centre_hz": f_centre,
            "peak_gain": 10 ** (peak / 20),
            "band_hz": high - low,
            "band_low_hz": low,
            "band_high_hz": high,
            "band_share": (high - low) / f_centre,
            "atten_low_db": skirts["low"],
            "atten_high_db": skirts["high"]}


def main(arguments):
    options = data.parser().parse_args(arguments)
    frequency, band = data.load(options, "ac.dat", ["frequency", "band_mag"])
    return measure(frequency, band)


if __name__ == "__main__":
    data.run(main)
