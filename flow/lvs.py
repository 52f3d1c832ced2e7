# ============================================================================
# lvs.py                    trim_ctrl final GDS against its netlist
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
DECK = PLATFORM_DIR / "lvs" / "sg13g2.lvs"
CELLS_CDL = PLATFORM_DIR / "cdl" / "sg13g2_stdcell.cdl"

TIMEOUT = 600
MATCH = "Netlists match"
NO_MATCH = "Netlists don't match"

# The deck's CDL reader deletes these characters from every element line,
# so trim[0] on an instance becomes trim0. The top netlist is written with
# the same spelling in its header too, because otherwise its bus pins are
# left without nets and the compare never sees them.
DELETED = re.compile(r"[\[\]$\\/]")


class LvsError(Exception):
    pass


def spelled(name):
    return DELETED.sub("", name).upper()


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def ports(text, top):
    """Pin names of the top subcircuit, as the flow wrote them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    headers = [line.split() for line in lines if line.split()[:2] == [".SUBCKT", top]]
    if len(headers) != 1:
        raise LvsError(f"{len(headers)} .SUBCKT lines for {top} in the final CDL")
    if len(headers[0]) < 3:
        raise LvsError(f".SUBCKT {top} has no pins")
    return headers[0][2:]


def write_schematic(final_cdl, cells_cdl, output, top):
    for path in (final_cdl, cells_cdl):
        if not path.is_file():
            raise LvsError(f"{path} is missing")
    text = final_cdl.read_text()
    names = ports(text, top)
    lines = [line if line.startswith("*") else DELETED.sub("", line) for line in text.splitlines()]
    output.write_text("\n".join(lines) + "\n" + cells_cdl.read_text())
    return names


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def run_deck(gds, schematic, folder, top):
    """Runs the platform's deck and gives its lvsdb and its verdict."""
    if not gds.is_file():
        raise LvsError(f"{gds} is missing")
    if not DECK.is_file():
        raise LvsError(f"{DECK} is missing")
    report = folder / f"{top}.lvsdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECK),
               "-rd", f"input={gds.resolve()}",
               "-rd", f"schematic={schematic.resolve()}",
               "-rd", f"report={report.resolve()}",
               "-rd", f"target_netlist={(folder / f'{top}_extracted.cir').resolve()}",
               "-rd", f"topcell={top}",
               "-rd", "run_mode=deep"]
    log = folder / "lvs.log"
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LvsError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LvsError(f"the deck ran past {TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LvsError(f"klayout ended with rc={result.returncode}, see {log}")
    if not report.is_file():
        raise LvsError(f"the deck wrote no {report.name}, see {log}")

    verdicts = [verdict for verdict in (MATCH, NO_MATCH) if verdict in result.stdout]
    if len(verdicts) != 1:
        raise LvsError(f"no single verdict in {log}")
    return report, verdicts[0] == MATCH


# ----------------------------------------------------------------------------
# Cross-reference
# ----------------------------------------------------------------------------

def mismatches(report, names, top):
    """Items that the compare did not pair, and ports that are no pin or
    pair with a net of another name.

    KLayout pairs the nets of the top circuit by their connections alone, so
    a port that leaves its cell on the wrong pin of a flip-flop can pair with
    the unused net of the other pin. Every port is therefore also required to
    be a pin on both sides and to pair with the schematic net of its name.
    """
    try:
        import klayout.db as db
    except ImportError:
        raise LvsError("the klayout Python module is missing") from None
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise LvsError(f"{report.name} does not read: {str(error).splitlines()[0]}") from None
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"{report.name} holds no compare")

    count = 0
    top_pair = None
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None or pair.status() not in good:
            count += 1
        if layout is None or schematic is None:
            continue
        for items in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                      xref.each_subcircuit_pair):
            count += sum(1 for item in items(pair) if item.status() not in good)
        if layout.name == top:
            top_pair = pair
    if top_pair is None:
        if lvs.netlist() is None or lvs.netlist().circuit_by_name(top) is None:
            raise LvsError(f"{report.name} has no layout circuit {top}")
        return count + len(names)

    layout, schematic = top_pair.first(), top_pair.second()
    pins = [{spelled(pin.name()) for pin in circuit.each_pin()} for circuit in (layout, schematic)]
    for name in names:
        net = layout.net_by_name(name)
        other = xref.other_net_for(net) if net is not None else None
        if other is None or spelled(other.name) != spelled(name):
            count += 1
        elif not all(spelled(name) in side for side in pins):
            count += 1
    return count


def check(gds, final_cdl, folder, top):
    """1 or 0 for a match, and the number of mismatches."""
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{top}.cdl"
    names = write_schematic(final_cdl, CELLS_CDL, schematic, top)
    report, matched = run_deck(gds, schematic, folder, top)
    count = mismatches(report, names, top)
    return int(matched and count == 0), count
