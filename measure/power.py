# ============================================================================
# power.py                  supply and bias pin power
# ============================================================================

from measure import data


def measure(time, supply, pin_f, pin_q, window):
    start, stop = data.final(time, window)
    supply_uw = data.mean(time, supply, start, stop) * 1e6
    pins_uw = data.mean(time, pin_f + pin_q, start, stop) * 1e6
    return {"power_uw": supply_uw + pins_uw, "vdd_uw": supply_uw, "pins_uw": pins_uw}


def main(arguments):
    parser = data.parser()
    parser.add_argument("--window", type=float, required=True)
    options = parser.parse_args(arguments)

    time, supply, pin_f, pin_q = data.load(options, "tran.dat", ["time", "p_vdd", "p_if", "p_iq"])
    return measure(time, supply, pin_f, pin_q, options.window)


if __name__ == "__main__":
    data.run(main)
