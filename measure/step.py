# ============================================================================
# step.py                   bandpass residual after input steps
# ============================================================================

import numpy as np

from measure import data

# band that BP - LP must stay in for the overload recovery
RECOVERED = 1e-3


def listed(text):
    return [float(item) for item in text.split(",")]


def recovery(time, difference, settled, end):
    # last time before the next event that BP - LP lies outside the band
    span, values = data.clip(time, difference, time[0], end)
    outside = np.flatnonzero(np.abs(values - settled) > RECOVERED)
    if outside[-1] == len(values) - 1:
        raise data.MeasureError(f"BP - LP is not within 1 mV of its settled value by {end:g} s")
    return float(span[outside[-1] + 1] - time[0])


def measure(time, vin, bp, lp, events, amplitudes, windows):
    if not events or len(events) != len(amplitudes):
        raise data.MeasureError("--events and --amplitudes must have the same, nonzero count")
    if len(windows) != len(events):
        raise data.MeasureError(f"--windows gives {len(windows)} windows for {len(events)} events, one each is needed")
    if np.any(np.diff(events) <= 0):
        raise data.MeasureError("--events must rise")
    start, stop = data.final(time, windows[-1])
    data.check_following(time, vin, lp, start, stop)

    # intervals, each long enough for its window
    ends = list(events[1:]) + [time[-1]]
    for begin, end, window in zip(events, ends, windows):
        if not window > 0:
            raise data.MeasureError(f"window {window:g} s is not positive")
        if end - window < begin:
            raise data.MeasureError(f"event at {begin:g} s lasts less than its {window:g} s window")

    difference = bp - lp
    residuals = []
    for number, (begin, end, amplitude, window) in enumerate(zip(events, ends, amplitudes, windows), 1):
        # response against the level before the event
        # The first event is the initial condition, so its own settled level is used.
        if number == 1:
            reference = data.mean(time, difference, end - window, end)
        else:
            before = windows[number - 2]
            reference = data.mean(time, difference, begin - before, begin)
        excursion = np.max(np.abs(data.clip(time, difference, begin, end)[1] - reference))
        if excursion < abs(amplitude) / 4:
            raise data.MeasureError(f"event {number}: BP - LP moves {excursion * 1e3:.3g} mV, "
                                    f"under a quarter of {abs(amplitude) * 1e3:.3g} mV, the section does not respond")
        if number == 1:
            recovered = recovery(time, difference, reference, end)

        # residual ringing
        tail = data.clip(time, difference, end - window, end)[1]
        residuals.append(float(np.ptp(tail)) * 1e3)

    figures = {"bp_residual_mv": max(residuals)}
    figures.update({f"residual_{number}_mv": value for number, value in enumerate(residuals, 1)})
    figures["recovery_ms"] = recovered * 1e3
    return figures


def main(arguments):
    parser = data.parser()
    parser.add_argument("--events", type=listed, required=True)
    parser.add_argument("--amplitudes", type=listed, required=True)
    parser.add_argument("--windows", type=listed, required=True)
    options = parser.parse_args(arguments)

    time, vin, bp, lp = data.load(options, "tran.dat", ["time", "in", "bp", "lp"])
    return measure(time, vin, bp, lp, options.events, options.amplitudes, options.windows)


if __name__ == "__main__":
    data.run(main)
