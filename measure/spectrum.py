# ============================================================================
# spectrum.py               lowpass THD and bandpass gain of a tone
# ============================================================================

import numpy as np

from measure import data

# resampling and limits
POINTS        = 1024
STEPS         = 100
SMALLEST_TONE = 1e-6
HARMONICS     = 10


def resample(time, values, grid):
    # Cubic through the four nearest samples. Linear interpolation of uneven
    # steps, 100 a period, moves harmonic 10 at -80 dBc by about 0.1 dB.
    first = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for k in range(4):
            if k != j:
                weight *= (grid - time[nodes[:, k]]) / (time[nodes[:, j]] - time[nodes[:, k]])
        result += weight * values[nodes[:, j]]
    return result


def periods_window(time, frequency, periods):
    if not frequency > 0 or periods < 1:
        raise data.MeasureError("--freq must be positive and --periods at least 1")
    start, stop = time[-1] - periods / frequency, time[-1]
    data.span(time, start, stop)

    # simulator steps fine enough for the cubic
    longest = np.diff(data.clip(time, time, start, stop)[0]).max()
    if longest > 1 / (STEPS * frequency):
        raise data.MeasureError(f"time step of {longest:g} s is longer than a period over {STEPS}")
    return start, stop


def uniform(time, signals, start, frequency, periods):
    grid = start + np.arange(periods * POINTS) / (POINTS * frequency)
    return grid, [resample(time, signal, grid) for signal in signals]


def thd(time, vin, lp, frequency, periods):
    start, stop = periods_window(time, frequency, periods)
    data.check_following(time, vin, lp, start, stop)

    # harmonics of lp
    grid, (wave,) = uniform(time, [lp], start, frequency, periods)
    spectrum = np.abs(np.fft.rfft(wave - wave.mean())) * 2 / len(wave)
    harmonics = spectrum[periods * np.arange(1, HARMONICS + 1)]
    if harmonics[0] < SMALLEST_TONE:
        raise data.MeasureError(f"no tone at {frequency:g} Hz on LP")

    return {"thd_dbc": 10 * np.log10(np.sum(harmonics[1:] ** 2) / harmonics[0] ** 2),
            "lp_amplitude_mv": harmonics[0] * 1e3}


def gain(time, vin, bp, lp, frequency, periods):
    start, stop = periods_window(time, frequency, periods)
    data.check_following(time, vin, lp, start, stop)

    # single-bin DFT
    grid, (source, output) = uniform(time, [vin, bp - lp], start, frequency, periods)
    phasor = np.exp(-2j * np.pi * frequency * grid) * 2 / len(grid)
    source_amplitude = abs(np.sum(source * phasor))
    if source_amplitude < SMALLEST_TONE:
        raise data.MeasureError(f"no tone at {frequency:g} Hz on IN")

    return {"bp_gain": abs(np.sum(output * phasor)) / source_amplitude}


def main(arguments):
    parser = data.parser()
    parser.add_argument("mode", choices=["thd", "gain"])
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    options = parser.parse_args(arguments)

    if options.mode == "thd":
        time, vin, lp = data.load(options, "tran.dat", ["time", "in", "lp"])
        return thd(time, vin, lp, options.freq, options.periods)
    time, vin, bp, lp = data.load(options, "tran.dat", ["time", "in", "bp", "lp"])
    return gain(time, vin, bp, lp, options.freq, options.periods)


if __name__ == "__main__":
    data.run(main)
