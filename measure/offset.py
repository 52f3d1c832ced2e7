# ============================================================================
# offset.py                 lowpass DC offset to input
# ============================================================================

from measure import data


def measure(time, vin, lp, window):
    start, stop = data.final(time, window)
    data.check_following(time, vin, lp, start, stop)
    return {"offset_mv": data.mean(time, lp - vin, start, stop) * 1e3}


def main(arguments):
    parser = data.parser()
    parser.add_argument("--window", type=float, required=True)
    options = parser.parse_args(arguments)

    time, vin, lp = data.load(options, "tran.dat", ["time", "in", "lp"])
    return measure(time, vin, lp, options.window)


if __name__ == "__main__":
    data.run(main)
