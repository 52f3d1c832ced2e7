# ============================================================================
# band4bounds.py            band4 row bounds from tau*s/D(s)^2
# ============================================================================

# The band response of two sections is LP of the first into BP - LP of the
# second, tau2*s / (D1(s) D2(s)) with each section's own Q and f0. The
# bounds are the extremes of band.py's figures over a box of Q1, Q2 and
# f01/f02, and the peak and the low skirt are scaled by the sections' peak
# shortfall k = k1*k2, their measured peaks over those of the ideal
# responses at their Q. The lag that lowers the peak adds attenuation far
# above the band, so the high skirt keeps only its floor.
#
# The box is that of the record of make band4sections (doc/band4_sections.toml,
# each section measured inside the extracted band4 at the three corners),
# widened by MARGIN for what the record leaves out: each Q by 3 %, f01/f02
# by 0.01 and k by 0.01 either way.
#
# The noise bound is the section's own LP limit times the largest ratio
# over the box of the band output's noise to a section's LP noise, for the
# same white input-referred noise in each section: the first's through the
# whole band response and the second's through its own BP - LP, over the
# section's LP,
#     sqrt(int |H_lp1 H_band2|^2 + int |H_band2|^2) / sqrt(int |H_lp2|^2).

import itertools
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.getcwd())

from measure import band  # noqa: E402

SETTINGS     = ("500", "8k")
MARGIN       = {"q": 0.03, "ratio": 0.01, "k": 0.01}
GRID         = 5
NOISE_LP_UV  = 150.0


def response(first, second, ratio, frequency):
    s_first = 1j * frequency / ratio
    s_second = 1j * frequency
    lp_first = 1 / (s_first ** 2 + s_first / first + 1)
    band_second = s_second / (s_second ** 2 + s_second / second + 1)
    lp_second = 1 / (s_second ** 2 + s_second / second + 1)
    return lp_first, band_second, lp_second


def figures(first, second, ratio):
    frequency = 10 ** np.linspace(-1.5, 1.5, 30001)
    lp_first, band_second, _ = response(first, second, ratio, frequency)
    return band.measure(frequency, np.abs(lp_first * band_second))


def noise_ratio(first, second, ratio):
    # f in units of f02 on an even grid, to 100 times it, where every term
    # has fallen away
    frequency = np.linspace(1e-4, 100, 400001)
    lp_first, band_second, lp_second = response(first, second, ratio, frequency)
    band_noise = np.sum(np.abs(lp_first * band_second) ** 2 + np.abs(band_second) ** 2)
    lp_noise = np.sum(np.abs(lp_second) ** 2)
    return float(np.sqrt(band_noise / lp_noise))


def box(record, tag):
    corners = record[tag].values()

    def span(name, widen, relative):
        values = [corner[name] for corner in corners]
        low, high = min(values), max(values)
        if relative:
            return low * (1 - widen), high * (1 + widen)
        return low - widen, high + widen

    return (span("q1", MARGIN["q"], True), span("q2", MARGIN["q"], True),
            span("ratio", MARGIN["ratio"], False), span("k", MARGIN["k"], False))


def bounds(limits):
    (q1_low, q1_high), (q2_low, q2_high), (ratio_low, ratio_high), (k_low, k_high) = limits
    grid = list(itertools.product(np.linspace(q1_low, q1_high, GRID), np.linspace(q2_low, q2_high, GRID),
                                  np.linspace(ratio_low, ratio_high, GRID)))
    values = [figures(*point) for point in grid]

    def span(name):
        column = [value[name] for value in values]
        return min(column), max(column)

    # the shortfall lowers the peak, and with it the attenuation below it
    loss_low, loss_high = -20 * np.log10(k_high), -20 * np.log10(k_low)
    peak, share = span("peak_gain"), span("band_share")
    low, high = span("atten_low_db"), span("atten_high_db")
    noise = max(noise_ratio(*point) for point in grid)
    return {"peak_gain": (peak[0] * k_low, peak[1] * k_high),
            "band_share": share,
            "atten_low_db": (low[0] - loss_high, low[1] - loss_low),
            "atten_high_db": (high[0] - loss_high, None),
            "noise_ratio": (None, noise),
            "noise_uvrms": (None, noise * NOISE_LP_UV)}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: band4bounds.py doc/band4_sections.toml")
    with open(sys.argv[1], "rb") as handle:
        record = tomllib.load(handle)
    for tag in SETTINGS:
        if tag not in record or len(record[tag]) != 3:
            sys.exit(f"band4bounds.py: {sys.argv[1]} holds no three corners of the {tag} setting")
        limits = box(record, tag)
        print(f"{tag:4s} box q1 {limits[0][0]:.4g} {limits[0][1]:.4g}   q2 {limits[1][0]:.4g} {limits[1][1]:.4g}"
              f"   ratio {limits[2][0]:.4g} {limits[2][1]:.4g}   k {limits[3][0]:.4g} {limits[3][1]:.4g}")
        for name, (low, high) in bounds(limits).items():
            lower = "" if low is None else f"{low:.4g}"
            upper = "" if high is None else f"{high:.4g}"
            print(f"{tag:4s} {name:14s} {lower:>8s} {upper:>8s}")


if __name__ == "__main__":
    main()
