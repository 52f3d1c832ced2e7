# ============================================================================
# fit.py                    OTA model parameters from block runs
# ============================================================================

import numpy as np

from measure import data

ITERATIONS         = 50
TOLERANCE          = 1e-10
CAPACITANCE_SPREAD = 0.05


def tanh_transfer(voltage, current):
    # I = imax tanh((v - vos)/vl), least squares by Gauss-Newton
    if len(voltage) < 8 or np.any(np.diff(voltage) <= 0):
        raise data.MeasureError("transfer needs at least 8 rising input points")
    if not current[0] < 0 < current[-1]:
        raise data.MeasureError("transfer does not cross zero from below")

    # start from the plateaus and the slope at the crossing
    crossing = int(np.flatnonzero(current > 0)[0])
    vos = np.interp(0, current[crossing - 1:crossing + 1], voltage[crossing - 1:crossing + 1])
    slope = (current[crossing] - current[crossing - 1]) / (voltage[crossing] - voltage[crossing - 1])
    imax = (current[-1] - current[0]) / 2
    vl = imax / slope
    if not vl > 0:
        raise data.MeasureError("transfer slope at the crossing is not positive")

    parameters = np.array([imax, vl, vos])
    for _ in range(ITERATIONS):
        imax, vl, vos = parameters
        shape = np.tanh((voltage - vos) / vl)
        derivative = (1 - shape ** 2) / vl
        residual = current - imax * shape
        jacobian = np.column_stack([shape, -imax * derivative * (voltage - vos) / vl, -imax * derivative])
        step = np.linalg.lstsq(jacobian, residual, rcond=None)[0]
        parameters = parameters + step
        if np.all(np.abs(step) <= TOLERANCE * np.abs(parameters)):
            break
    else:
        raise data.MeasureError("tanh fit did not converge")

    imax, vl, vos = parameters
    if not (imax > 0 and vl > 0):
        raise data.MeasureError("tanh fit gave a negative current or width")
    spread = np.sqrt(np.mean((current - imax * np.tanh((voltage - vos) / vl)) ** 2)) / imax
    return {"imax": float(imax), "vl": float(vl), "vos": float(vos), "fit_error": float(spread)}


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise data.MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(frequency), values))


def pole(frequency, lag_degrees):
    # one pole with this phase lag at this frequency
    if not 0 < lag_degrees < 90:
        raise data.MeasureError(f"gm lag of {lag_degrees:g} degrees is not between 0 and 90")
    return frequency / np.tan(np.radians(lag_degrees))


def capacitance(frequency, susceptance, low, high):
    # C as the mean of B/(2 pi f) over the band
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise data.MeasureError(f"fewer than 4 admittance points from {low:g} Hz to {high:g} Hz")
    omega = 2 * np.pi * frequency[inside]
    ratio = susceptance[inside] / omega
    value = float(np.mean(ratio))
    if not value > 0:
        raise data.MeasureError("capacitance is not positive")

    # a plain capacitance keeps B/omega flat
    spread = float(np.sqrt(np.mean((ratio / value - 1) ** 2)))
    if spread > CAPACITANCE_SPREAD:
        raise data.MeasureError(f"admittance departs {spread * 100:.1f} % from a capacitance")
    return {"c": value, "spread": spread}


def noise_density(frequency, density, low, high):
    # S = white^2 (1 + knee/f), least squares in relative error
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise data.MeasureError(f"fewer than 4 noise points from {low:g} Hz to {high:g} Hz")
    if np.any(density[inside] <= 0):
        raise data.MeasureError("noise density must be positive")
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(inside.sum()), 1 / frequency[inside]]) / power[:, None]
    white_power, flicker = np.linalg.lstsq(basis, np.ones(inside.sum()), rcond=None)[0]

    # rounding leaves a white spectrum a vanishing negative flicker term
    if white_power > 0 and -1e-9 * white_power < flicker < 0:
        flicker = 0.0
    if not (white_power > 0 and flicker >= 0):
        raise data.MeasureError("noise fit gave a negative white level or flicker term")
    return {"white": float(np.sqrt(white_power)), "knee": float(flicker / white_power)}


def level_crossing(amplitude, level_db, target):
    # first rise through the target, in log amplitude
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise data.MeasureError("amplitudes must be positive and rising")
    if level_db[0] >= target:
        raise data.MeasureError(f"{level_db[0]:g} dB at the smallest amplitude is not below {target:g} dB")
    above = np.flatnonzero(level_db >= target)
    if not above.size:
        raise data.MeasureError(f"the sweep never reaches {target:g} dB")
    second = int(above[0])
    first = second - 1
    share = (target - level_db[first]) / (level_db[second] - level_db[first])
    return float(amplitude[first] * (amplitude[second] / amplitude[first]) ** share)


def largest(values):
    # the value of largest magnitude, with its sign
    if not len(values):
        raise data.MeasureError("no values to compare")
    values = [float(value) for value in values]
    if not all(np.isfinite(values)):
        raise data.MeasureError("a value is not finite")
    return max(values, key=abs)
