# ============================================================================
# band.py                   band filter centre, peak, band and skirts
# ============================================================================

import os

import numpy as np

from measure import ac, data

# The skirts are read at a quarter and four times the measured centre
# frequency, not at the sections' f0 or the setting's nominal one. The centre
# moves with the part and the corner, while the peak of tau*s/D(s)^2 sits
# at a fixed share of f0 only for one Q, so the bounds are derived at these
# same points.
SKIRT = 4.0


def measure(frequency, band):
    found = ac.peak(frequency, band, "band", "band_mag")
    decade, level, centre, peak = found["decade"], found["level"], found["centre"], found["peak"]

    # skirts, linear in log f between points
    skirts = {}
    for name, point in (("low", centre - np.log10(SKIRT)), ("high", centre + np.log10(SKIRT))):
        if not decade[0] <= point <= decade[-1]:
            raise data.MeasureError(f"{10 ** point:g} Hz, the {name} skirt point, lies outside the sweep")
        skirts[name] = peak - float(np.interp(point, decade, level))

    # a second peak or a shoulder above the half-power level is no band
    outside = np.concatenate((level[:found["below"] + 1], level[found["above"]:]))
    if np.any(outside >= found["edge"]):
        raise data.MeasureError("the band rises above its -3 dB level again outside its band")

    f_centre = 10 ** centre
    low, high = 10 ** found["low"], 10 ** found["high"]
    return {"centre_hz": f_centre,
            "peak_gain": 10 ** (peak / 20),
            "band_hz": high - low,
            "band_low_hz": low,
            "band_high_hz": high,
            "band_share": (high - low) / f_centre,
            "atten_low_db": skirts["low"],
            "atten_high_db": skirts["high"]}


def response(path):
    frequency, band_mag = data.read(data.locate(os.path.join(path, "ac.dat"), None), ["frequency", "band_mag"])
    return measure(frequency, band_mag)


def main(arguments):
    options = data.parser().parse_args(arguments)
    frequency, band = data.load(options, "ac.dat", ["frequency", "band_mag"])
    return measure(frequency, band)


if __name__ == "__main__":
    data.run(main)
