# ============================================================================
# trim.py                   f0 trim search and the held code
# ============================================================================

import os
import re

from measure import ac, band, data
from measure.runs import command_base, folder, simulate, table, write

CODES       = 16
DECK        = "benches/trim_ac.sp"
TRIM_TEMP   = 27
TRIM_VDD    = 1.2
SEARCHED    = "500"
SETTINGS    = {"500": ("if_500", "iq_500", 500.0),
               "8k":  ("if_8k", "iq_8k", 8000.0)}
ENDS        = (0, CODES - 1)


# The law steps f0 by 1.7 to 2.3 %, so a step under a tenth of that is taken
# as a dead DAC bit rather than a small step.
FLATTEST    = 0.002


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(f0, target, codes=CODES, held=()):
    settings = [(f0, target)] + list(held)
    tables = [{} for _ in settings]
    known = tables[0]

    def probe(code, setting=0):
        table = tables[setting]
        if code not in table:
            value = settings[setting][0](code)
            if not value > 0:
                raise data.MeasureError(f"f0 at code {code} is {value:g}, not positive")
            table[code] = value
        return table[code]

    def error(code):
        return max(abs(probe(code, setting) / aim - 1) for setting, (_, aim) in enumerate(settings))

    # first halving on the middle pair, which also gives the direction
    lower, upper = codes // 2 - 1, codes // 2
    sign = 1 if probe(upper) > probe(lower) else -1

    def below(code):
        return sign * (probe(code) - target) <= 0

    # the last code at or below the target lies in [first, last)
    if below(upper):
        first, last = upper, codes
    elif below(lower):
        first, last = lower, upper
    else:
        first, last = -1, lower
    while last - first > 1:
        middle = (first + last) // 2
        if below(middle):
            first = middle
        else:
            last = middle

    # of the pair, the smaller larger error over the settings, then its neighbours
    pair = [code for code in (first, last) if 0 <= code < codes]
    errors = {code: (error(code), abs(probe(code) - target)) for code in pair}
    chosen = min(errors, key=errors.get)
    for code in (chosen - 1, chosen + 1):
        if 0 <= code < codes:
            probe(code)

    # every step seen must rise the same way, on every setting
    for table in tables:
        ordered = sorted(table)
        for left, right in zip(ordered, ordered[1:]):
            rise = sign * (table[right] - table[left]) / (right - left)
            if rise < FLATTEST * table[left]:
                raise data.MeasureError(f"f0 is not monotonic between codes {left} and {right} "
                                        f"({table[left]:g} Hz and {table[right]:g} Hz)")

    # a target beyond an end code by more than half a step is out of range
    for end, inner in ((0, 1), (codes - 1, codes - 2)):
        if chosen == end:
            step = known[end] - known[inner]
            if (target - known[end]) / step > 0.5:
                raise data.MeasureError(f"target {target:g} Hz lies beyond code {end} "
                                        f"({known[end]:g} Hz), out of the trim range")
    return chosen, known


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def trim_header(text):
    # Keep the corner's process and capacitor lines, move only temperature
    # and supply to the test conditions.
    for pattern, line in ((r"^\.temp\s+\S+[ \t]*$", f".temp {TRIM_TEMP}"),
                          (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={TRIM_VDD}")):
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if len(found) != 1:
            raise data.MeasureError(f"header holds {len(found)} lines like '{line.split()[0]} ...', not one")
        text = re.sub(pattern, line, text, flags=re.MULTILINE)
    return text


def setting_lines(tag, code):
    current_f, current_q, _ = SETTINGS[tag]
    return [".include $ROOT/benches/settings.spice",
            f".param i_f = {{{current_f}}}  i_q = {{{current_q}}}",
            f".param trim_code = {code}"]


def response(path):
    frequency, bandpass, _ = table(os.path.join(path, "ac.dat"), ["frequency", "bp_mag", "lp_mag"])
    return ac.measure(frequency, bandpass)


# The band filter is trimmed by its centre frequency. Its Q at the code ends
# is the sections' own, which digsos holds, so those runs are left out.
#                           deck                         read           aimed        name      at the ends
FILTERS     = {"section": (DECK,                       response,      "f0_hz",     "f0",     "q"),
               "band4":   ("benches/band4_trim_ac.sp", band.response, "centre_hz", "centre", None)}


class Runner:
    def __init__(self, base, root, header, deck, measure):
        self.base = base
        self.root = root
        self.header = header
        self.deck = deck
        self.measure = measure
        self.done = {}
        self.count = 0

    def run(self, tag, code, condition):
        if not 0 <= code < CODES:
            raise data.MeasureError(f"code {code} is outside 0 to {CODES - 1}")
        if (tag, code, condition) in self.done:
            return self.done[tag, code, condition]
        path = folder(self.base, f"{condition}_{tag}_c{code:02d}")
        if condition == "trim":
            link = os.path.join(path, "header.spice")
            os.remove(link)
            write(path, "header.spice", [self.header.rstrip("\n")])
        write(path, "setting.spice", setting_lines(tag, code))
        simulate(path, self.deck, self.root)
        self.count += 1
        self.done[tag, code, condition] = self.measure(path)
        return self.done[tag, code, condition]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(arguments):
    parser = data.parser()
    parser.add_argument("--filter", choices=sorted(FILTERS), default="section")
    options = parser.parse_args(arguments)
    deck, measure, aimed, name, at_ends = FILTERS[options.filter]
    base = command_base(options.file)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        original = handle.read()
    trimmed = trim_header(original)
    runner = Runner(base, os.getcwd(), trimmed, deck, measure)

    # search at 27 C and 1.2 V
    # The search measures every setting at the kept code, so the f0 below
    # comes from the runs it made.
    def measured(tag):
        return lambda code: runner.run(tag, code, "trim")[aimed]

    held = [(measured(tag), SETTINGS[tag][2]) for tag in SETTINGS if tag != SEARCHED]
    code, _ = search(measured(SEARCHED), SETTINGS[SEARCHED][2], held=held)
    searched = runner.count
    f0_trim = {tag: measured(tag)(code) for tag in SETTINGS}

    # held code at the corner's own temperature and supply
    # At a corner that is already at 27 C and 1.2 V the trim runs stand.
    f0_own, q_own = {}, {}
    for tag in SETTINGS:
        if trimmed == original:
            f0_own[tag] = f0_trim[tag]
        else:
            f0_own[tag] = runner.run(tag, code, "own")[aimed]
        for end in ENDS if at_ends else ():
            q_own[tag, end] = runner.run(tag, end, "own")[at_ends]

    figures = {"code": code, "ac_runs": searched}
    for tag in SETTINGS:
        nominal = SETTINGS[tag][2]
        figures[f"{name}_error_{tag}_pct"] = 100 * (f0_trim[tag] / nominal - 1)
    for tag in SETTINGS:
        figures[f"drift_{tag}_pct"] = 100 * (f0_own[tag] / f0_trim[tag] - 1)
    for tag, end in q_own:
        figures[f"{at_ends}_{tag}_c{end}"] = q_own[tag, end]
    return figures


if __name__ == "__main__":
    data.run(main)
