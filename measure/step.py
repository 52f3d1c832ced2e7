# ============================================================================
# step.py                   bandpass residual after input steps
# ============================================================================

import numpy as np

from measure import data


def listed(text):
    return [float(item) for item in text.split(",")]


def measure(time, vin, bp, lp, events, amplitudes, window):
    if not events or len(events) != len(amplitudes):
        raise data.MeasureError("--events and --amplitudes must have the same, nonzero count")
    if np.any(np.diff(events) <= 0):
        raise data.MeasureError("--events must rise")
    start, stop = data.final(time, window)
    data.check_following(time, vin, lp, start, stop)

    # intervals, each long enough for its window
    ends = list(events[1:]) + [time[-1]]
    for begin, end in zip(events, ends):
        if end - window < begin:
            raise data.MeasureError(f"event at {begin:g} s lasts less than the {window:g} s window")

    difference = bp - lp
    residuals = []
    for number, (begin, end, amplitude) in enumerate(zip(events, ends, amplitudes), 1):
        # response against the level before the event
        # The first event is the initial condition, so its own settled level is used.
        if number == 1:
            reference = data.mean(time, difference, end - window, end)
        else:
            reference = data.mean(time, difference, begin - window, begin)
        excursion = np.max(np.abs(data.clip(time, difference, begin, end)[1] - reference))
        if excursion < abs(amplitude) / 4:
            raise data.MeasureError(f"event {number}: BP - LP moves {excursion * 1e3:.3g} mV, "
                                    f"under a quarter of {abs(amplitude) * 1e3:.3g} mV, the section does not respond")

        # residual ringing
        tail = data.clip(time, difference, end - window, end)[1]
        residuals.append(float(np.ptp(tail)) * 1e3)

    figures = {"bp_residual_mv": max(residuals)}
    figures.update({f"residual_{number}_mv": value for number, value in enumerate(residuals, 1)})
    return figures


def main(arguments):
    parser = data.parser()
    parser.add_argument("--events", type=listed, required=True)
    parser.add_argument("--amplitudes", type=listed, required=True)
    parser.add_argument("--window", type=float, required=True)
    options = parser.parse_args(arguments)

    time, vin, bp, lp = data.load(options, "tran.dat", ["time", "in", "bp", "lp"])
    return measure(time, vin, bp, lp, options.events, options.amplitudes, options.window)


if __name__ == "__main__":
    data.run(main)
