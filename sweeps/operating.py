# ============================================================================
# operating.py              operating range figures from swept decks
# ============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from measure import data, power, spectrum, step  # noqa: E402

SETTINGS      = {"0": "500", "1": "2k", "2": "8k"}
POWER_WINDOW  = 2e-3
TONE          = 1600.0
PERIODS       = 8
TONE_PEAK     = 0.025
RESIDUAL_MV   = 1.0


def swept(deck):
    # every foreach list of the deck, so that no file of the sweep is missed
    with open(deck) as handle:
        lists = [line.split() for line in handle if line.strip().startswith("foreach ")]
    result = {fields[1]: fields[2:] for fields in lists}
    if len(result) != len(lists) or not result:
        raise data.MeasureError(f"{deck} has no foreach list, or one named twice")
    return result


def tag(text):
    return text.replace(".", "p")


def load(name, columns):
    return data.read(data.locate(None, name), columns)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def power_figures(options):
    lists = swept(options.deck)
    figures = {}
    for setting in lists["setting"]:
        for code in lists["code"]:
            time, supply, pin_f, pin_q, supplied = load(
                f"power_{setting}_c{code}.dat", ["time", "p_vdd", "p_if", "p_iq", "p_supplied"])
            measured = power.measure(time, supply, pin_f, pin_q, POWER_WINDOW)
            start, stop = data.final(time, POWER_WINDOW)
            name = f"{SETTINGS[setting]}_c{code}"
            figures[f"vdd_uw_{name}"] = measured["vdd_uw"]
            figures[f"supplied_uw_{name}"] = data.mean(time, supplied, start, stop) * 1e6
            figures[f"power_uw_{name}"] = measured["power_uw"]
    return figures


def commonmode_figures(options):
    figures = {}
    for level in swept(options.deck)["vcm"]:
        time, vin, lp = load(f"cm_{level}.dat", ["time", "in", "lp"])
        start, stop = time[-1] - PERIODS / TONE, time[-1]
        data.span(time, start, stop)
        figures[f"lp_shift_mv_{tag(level)}"] = (data.mean(time, lp, start, stop) - data.mean(time, vin, start, stop)) * 1e3

        # A section that no longer follows IN is the edge of the range, so it
        # is flagged here instead of stopping the record.
        try:
            measured = spectrum.thd(time, vin, lp, TONE, PERIODS)
        except data.MeasureError as error:
            if "stuck" not in str(error):
                raise
            figures[f"follows_{tag(level)}"] = 0
            continue
        figures[f"follows_{tag(level)}"] = 1
        figures[f"thd_dbc_{tag(level)}"] = measured["thd_dbc"]
        figures[f"lp_gain_{tag(level)}"] = measured["lp_amplitude_mv"] * 1e-3 / TONE_PEAK
    return figures


def iq_figures(options):
    # the events of the signed-off step bench that the deck repeats
    if None in (options.events, options.amplitudes, options.windows):
        raise data.MeasureError("the iq record needs --events, --amplitudes and --windows")

    figures = {}
    settled, unsettled = [], []
    for scale in swept(options.deck)["iq_scale"]:
        time, vin, bp, lp, ratio = load(f"step_{scale}.dat", ["time", "in", "bp", "lp", "iq_over_if"])
        start, stop = data.final(time, options.windows[-1])
        level = data.mean(time, ratio, start, stop)
        figures[f"iq_over_if_{tag(scale)}"] = level

        # a section stuck or ringing beyond the row's limit has not settled
        try:
            residual = step.measure(time, vin, bp, lp, options.events, options.amplitudes,
                                    options.windows)["bp_residual_mv"]
        except data.MeasureError as error:
            if not any(text in str(error) for text in ("stuck", "does not respond", "not within 1 mV")):
                raise
            residual = None
        if residual is not None:
            figures[f"residual_mv_{tag(scale)}"] = residual
        (settled if residual is not None and residual <= RESIDUAL_MV else unsettled).append(level)

    if not settled:
        raise data.MeasureError("no IQ/IF of the sweep settles")
    figures["settled_iq_over_if"] = max(settled)
    if unsettled:
        figures["unsettled_iq_over_if"] = min(unsettled)
        if min(unsettled) < max(settled):
            raise data.MeasureError("an IQ/IF that does not settle lies below one that does")
    return figures


RECORDS = {"power": power_figures, "commonmode": commonmode_figures, "iq": iq_figures}


def main(arguments):
    parser = data.parser()
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("deck")
    parser.add_argument("--events", type=step.listed)
    parser.add_argument("--amplitudes", type=step.listed)
    parser.add_argument("--windows", type=step.listed)
    options = parser.parse_args(arguments)
    return RECORDS[options.record](options)


if __name__ == "__main__":
    data.run(main)
