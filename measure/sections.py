# ============================================================================
# sections.py               each section's f0, Q and peak shortfall in band4
# ============================================================================

# A section's band output BP - LP is tau*s/D(s), whose peak is Q at f0 and
# whose -3 dB band is f0/Q, so each section's f0 and Q are read from its own
# band output: the first's from IN, the second's from LP1. The peak
# shortfall k is a section's measured peak over the ideal one at its Q: the
# first's on LP1, whose peak is Q/sqrt(1 - 1/(4 Q^2)), since LP1 is what
# the band output carries of it, and the second's on its band output.

import numpy as np

from measure import band, data


def measure(frequency, first_band, first_lp, second_band):
    first = band.measure(frequency, first_band)
    second = band.measure(frequency, second_band)
    q1 = first["centre_hz"] / first["band_hz"]
    q2 = second["centre_hz"] / second["band_hz"]
    lp_peak = float(np.max(first_lp))
    k1 = lp_peak / (q1 / np.sqrt(1 - 1 / (4 * q1 ** 2)))
    k2 = second["peak_gain"] / q2
    return {"f01_hz": first["centre_hz"],
            "f02_hz": second["centre_hz"],
            "ratio": first["centre_hz"] / second["centre_hz"],
            "q1": q1,
            "q2": q2,
            "k1": k1,
            "k2": k2,
            "k": k1 * k2}


def main(arguments):
    options = data.parser().parse_args(arguments)
    frequency, first_band, first_lp, second_band = data.load(
        options, "ac.dat", ["frequency", "first_band", "first_lp", "second_band"])
    return measure(frequency, first_band, first_lp, second_band)


if __name__ == "__main__":
    data.run(main)
