# ============================================================================
# settle.py                 start-up settling of LP and BP - LP
# ============================================================================

import numpy as np

from measure import data


def settle_time(time, values, target, band):
    outside = np.flatnonzero(np.abs(values - target) > band)
    if not outside.size:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1]

    # band crossing after the last sample outside
    sign = np.sign(values[last] - target)
    before = sign * (values[last] - target) - band
    after = sign * (values[last + 1] - target) - band
    return time[last] + before / (before - after) * (time[last + 1] - time[last])


def measure(time, vin, bp, lp, band, window):
    if not band > 0:
        raise data.MeasureError("--band must be positive")
    start, stop = data.final(time, window)
    data.check_following(time, vin, lp, start, stop)

    settled = max(settle_time(time, signal, data.mean(time, signal, start, stop), band)
                  for signal in (lp, bp - lp))
    if settled >= start:
        raise data.MeasureError(f"still outside the band at {settled:g} s, inside the final window, undecided")
    return {"settle_ms": settled * 1e3}


def main(arguments):
    parser = data.parser()
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    options = parser.parse_args(arguments)

    time, vin, bp, lp = data.load(options, "tran.dat", ["time", "in", "bp", "lp"])
    return measure(time, vin, bp, lp, options.band, options.window)


if __name__ == "__main__":
    data.run(main)
