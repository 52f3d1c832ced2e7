# ============================================================================
# noise.py                  integrated output noise from .noise
# ============================================================================

import numpy as np

from measure import data


def integrate(frequency, density, low, high):
    # band edges, log-log interpolation
    inside = (frequency > low) & (frequency < high)
    log_frequency = np.log(np.concatenate(([low], frequency[inside], [high])))
    log_power = np.interp(log_frequency, np.log(frequency), np.log(density ** 2))

    # each segment as a power law, exact for white and 1/f noise
    width = np.diff(log_frequency)
    exponent = (np.diff(log_power) / width + 1) * width
    growth = np.ones_like(exponent)
    curved = np.abs(exponent) > 1e-12
    growth[curved] = np.expm1(exponent[curved]) / exponent[curved]
    return float(np.sum(np.exp(log_power[:-1] + log_frequency[:-1]) * width * growth))


def measure(frequency, density, low, high, split):
    if not 0 < low < split < high:
        raise data.MeasureError("--low, --split and --high must rise from above 0 Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise data.MeasureError(f"sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not reach {low:g} Hz to {high:g} Hz")
    if np.any(density <= 0):
        raise data.MeasureError("onoise_spectrum must be positive")
    below = integrate(frequency, density, low, split)
    above = integrate(frequency, density, split, high)
    return {"noise_uvrms": np.sqrt(below + above) * 1e6,
            "noise_below_uvrms": np.sqrt(below) * 1e6,
            "noise_above_uvrms": np.sqrt(above) * 1e6}


def main(arguments):
    parser = data.parser()
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--split", type=float, required=True)
    options = parser.parse_args(arguments)

    frequency, density = data.load(options, "noise.dat", ["frequency", "onoise_spectrum"])
    return measure(frequency, density, options.low, options.high, options.split)


if __name__ == "__main__":
    data.run(main)
