# ============================================================================
# psrr.py                   supply to output gain at fixed points
# ============================================================================

import numpy as np

from measure import ac, data

SETTINGS = ("8k", "500")
SWEEP    = (10.0, 1e6)
POINTS   = (("100hz", 100.0), ("1khz", 1e3), ("100khz", 1e5))


def gain_db(frequency, magnitude, target):
    # dB interpolated in log f
    if not frequency[0] <= target <= frequency[-1]:
        raise data.MeasureError(f"{target:g} Hz lies outside the supply sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), 20 * np.log10(magnitude)))


def supply(frequency, outputs, f0, tag):
    low, high = SWEEP
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise data.MeasureError(f"supply sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                                f"does not cover {low:g} Hz to {high:g} Hz")
    figures = {}
    for name, magnitude in outputs.items():
        if np.any(magnitude <= 0):
            raise data.MeasureError(f"{name} supply gain must be positive")
        for label, target in POINTS + (("f0", f0),):
            figures[f"{name}_{tag}_{label}_db"] = gain_db(frequency, magnitude, target)

        # largest supply gain and where it lies
        top = int(np.argmax(magnitude))
        figures[f"{name}_{tag}_peak_db"] = float(20 * np.log10(magnitude[top]))
        figures[f"{name}_{tag}_peak_hz"] = float(frequency[top])
    return figures


def main(arguments):
    options = data.parser().parse_args(arguments)
    if options.file is not None:
        raise data.MeasureError("psrr reads four files from SIGNOFF_DIR, not --file")
    figures = {}
    for tag in SETTINGS:
        frequency, bandpass, _ = data.load(options, f"ac_{tag}.dat", ["frequency", "bp_mag", "lp_mag"])
        f0 = ac.measure(frequency, bandpass)["f0_hz"]
        frequency, lowpass, bandpass = data.load(options, f"psrr_{tag}.dat", ["frequency", "lp_mag", "bp_mag"])
        figures[f"f0_{tag}_hz"] = f0
        figures.update(supply(frequency, {"lp": lowpass, "bp": bandpass}, f0, tag))
    return figures


if __name__ == "__main__":
    data.run(main)
