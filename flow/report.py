#!/usr/bin/env python3
# ============================================================================
# report.py                 trim_ctrl flow figures, equivalence and LVS
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import lvs

PROJECT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBERTY = PLATFORM_DIR / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
RTL = PROJECT / "rtl" / "trim_ctrl.sv"

WORK = PROJECT / "build" / "flow"
RUN = Path("ihp-sg13g2") / "trim_ctrl" / "base"
RESULTS = WORK / "results" / RUN
REPORTS = WORK / "reports" / RUN
LOGS = WORK / "logs" / RUN
EQY_DIR = WORK / "eqy"
LVS_DIR = WORK / "lvs"

TOP = "trim_ctrl"
LINES = [f"trim[{bit}]" for bit in range(4)] + [f"trimb[{bit}]" for bit in range(4)]

# Cells without logic. Fill, decap and tap cells carry only supply pins, and
# the antenna diode has a single input, so removing them changes no function.
PHYSICAL = re.compile(r"^sg13g2_(fill|decap|tap|antenna)")
FLOP = re.compile(r"^sg13g2_s?df")
BUFFER = re.compile(r"^sg13g2_(buf|dlygate)")
CLOCK_GATE = "sg13g2_lgcp_1"

failures = []


def fail(name, reason):
    failures.append(f"{name}: {reason}")


def show(name, value, digits=4):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


def number(text):
    value = float(text)
    # OpenSTA reports an unconstrained slack as 1e30
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise ValueError(f"no finite value in '{text}'")
    return value


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def read_corners(path):
    """{(corner, figure): value} from corners.tcl's report."""
    rows = {}
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path.name}: unreadable line '{line}'")
        key = (fields[0], fields[1])
        if key in rows:
            raise ValueError(f"{path.name}: '{fields[0]} {fields[1]}' given twice")
        rows[key] = number(fields[2])
    return rows


def read_metrics(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return json.loads(path.read_text())


def metric(metrics, key, source):
    if key not in metrics:
        raise KeyError(f"{source} has no {key}")
    return number(str(metrics[key]))


def corner_figures():
    figures = [
        ("setup_slack_ns_slow", "slow", "setup_slack_ns"),
        ("hold_slack_ns_slow", "slow", "hold_slack_ns"),
        ("setup_slack_ns_fast", "fast", "setup_slack_ns"),
        ("hold_slack_ns_fast", "fast", "hold_slack_ns"),
    ]
    rows = {}
    for report in ("6_corners.rpt", "6_corners_typ.rpt"):
        try:
            rows.update(read_corners(REPORTS / report))
        except (OSError, ValueError) as error:
            fail(report, error)

    for name, corner, key in figures:
        if (corner, key) in rows:
            show(name, rows[(corner, key)])
        else:
            fail(name, f"no '{corner} {key}' row")
    return rows


def leakage_figures(rows):
    for name, corner in (("leakage_nw", "fast"), ("leakage_slow_nw", "slow"),
                         ("leakage_typ_nw", "typ")):
        if (corner, "leakage_w") in rows:
            show(name, rows[(corner, "leakage_w")] * 1e9, 3)
        else:
            fail(name, f"no '{corner} leakage_w' row")


def drc_figure():
    try:
        routed = metric(read_metrics(LOGS / "5_2_route.json"),
                        "detailedroute__route__drc_errors", "5_2_route.json")
        drc_report = REPORTS / "5_route_drc.rpt"
        if not drc_report.is_file():
            raise FileNotFoundError(f"{drc_report} is missing")
        listed = len(re.findall(r"violation type", drc_report.read_text()))
        if listed != int(routed):
            raise ValueError(f"5_route_drc.rpt lists {listed}, the metrics {int(routed)}")
        show("drc_violations", int(routed))
    except (OSError, KeyError, ValueError) as error:
        fail("drc_violations", error)


def antenna_figure():
    # The last check_antennas of the routing step, nets and pins together
    try:
        metrics = read_metrics(LOGS / "5_2_route.json")
        nets = metric(metrics, "detailedroute__antenna__violating__nets", "5_2_route.json")
        pins = metric(metrics, "detailedroute__antenna__violating__pins", "5_2_route.json")
        show("antenna_violations", int(nets + pins))
    except (OSError, KeyError, ValueError) as error:
        fail("antenna_violations", error)


def design_figures(logic_cells):
    try:
        metrics = read_metrics(LOGS / "6_report.json")
        cells = int(metric(metrics, "finish__design__instance__count__stdcell", "6_report.json"))
        area = metric(metrics, "finish__design__instance__area__stdcell", "6_report.json")
        die = metric(metrics, "finish__design__die__area", "6_report.json")
    except (OSError, KeyError, ValueError) as error:
        fail("cells", error)
        return
    if logic_cells is not None and cells != logic_cells:
        fail("cells", f"6_report.json counts {cells}, 6_final.v holds {logic_cells}")
        return
    show("cells", cells)
    show("area_um2", area, 2)
    show("die_area_um2", die, 2)


# ----------------------------------------------------------------------------
# Final netlist
# ----------------------------------------------------------------------------

def netlist_json(netlist):
    """The netlist as Yosys JSON, cells as boxes with their pin directions."""
    out = EQY_DIR / "netlist.json"
    EQY_DIR.mkdir(parents=True, exist_ok=True)
    script = (f"read_liberty -lib -ignore_miss_func {LIBERTY}; "
              f"read_verilog {netlist}; hierarchy -top {TOP}; write_json {out}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"yosys could not read {netlist.name}: {result.stderr.strip()[-300:]}")
    return json.loads(out.read_text())["modules"][TOP]


def netlist_checks(netlist):
    """Logic cell count; 8 lines straight from flip-flops; flip-flops on the gate."""
    try:
        module = netlist_json(netlist)
    except (OSError, RuntimeError, subprocess.SubprocessError, KeyError) as error:
        fail("netlist", error)
        return None

    drivers = {}
    cells = module["cells"]
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    drivers[bit] = (name, cell["type"], pin)
    ports = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            label = f"{name}[{index}]" if len(port["bits"]) > 1 else name
            ports[bit] = label
    port_bits = {label: bit for bit, label in ports.items()}

    def source(bit):
        """Follow buffers back to the first driver that is not one."""
        seen = set()
        while bit in drivers and bit not in seen:
            seen.add(bit)
            name, kind, pin = drivers[bit]
            if not BUFFER.match(kind):
                return drivers[bit]
            bit = cells[name]["connections"]["A"][0]
        return ("port", ports.get(bit, "?"), "") if bit in ports else ("none", "?", "")

    # Control lines
    direct = 0
    for line in LINES:
        driver = drivers.get(port_bits.get(line))
        if driver and FLOP.match(driver[1]) and driver[2] in ("Q", "Q_N"):
            direct += 1
        else:
            fail("lines_from_flops", f"{line} is driven by {driver}")
    show("lines_from_flops", direct)

    # Clock gate and the registers behind it
    gates = [name for name, cell in cells.items() if cell["type"] == CLOCK_GATE]
    flops = [name for name, cell in cells.items() if FLOP.match(cell["type"])]
    gated = 0
    if len(gates) != 1:
        fail("gated_flops", f"{len(gates)} instances of {CLOCK_GATE}")
    else:
        gate = cells[gates[0]]["connections"]
        if source(gate["CLK"][0]) != ("port", "clk", ""):
            fail("gated_flops", f"{gates[0]}/CLK does not come from clk")
        elif source(gate["GATE"][0]) != ("port", "load", ""):
            fail("gated_flops", f"{gates[0]}/GATE does not come from load")
        else:
            for flop in flops:
                if source(cells[flop]["connections"]["CLK"][0]) == (gates[0], CLOCK_GATE, "GCLK"):
                    gated += 1
                else:
                    fail("gated_flops", f"{flop}/CLK is not clocked by {gates[0]}/GCLK")
    if not flops:
        fail("gated_flops", "no flip-flops in the netlist")
    show("gated_flops", gated)

    return sum(1 for cell in cells.values() if not PHYSICAL.match(cell["type"]))


# ----------------------------------------------------------------------------
# Equivalence
# ----------------------------------------------------------------------------

# eqy steps every flip-flop on one global clock, so it cannot see which net
# clocks them. netlist_checks traces the clock pins to the gate instead.
# opt_clean -purge drops the aliases that port buffers leave after
# flattening, which eqy would otherwise match twice to one port.
EQY_CONFIG = """\
[gold]
read_liberty -lib -ignore_miss_func {liberty}
read_verilog -sv {rtl}
prep -top {top} -flatten
hierarchy -top {top} -purge_lib

[gate]
read_liberty -lib -ignore_miss_func {liberty}
read_liberty -overwrite -ignore_miss_func {liberty}
read_verilog {netlist}
delete t:sg13g2_fill_* t:sg13g2_decap_* t:sg13g2_tap* t:sg13g2_antennanp
prep -top {top} -flatten
hierarchy -top {top} -purge_lib
opt_clean -purge

[match {top}]
gate-nomatch net*
gate-nomatch clknet_*
gate-nomatch _*_

[strategy sby]
use sby
depth 10
engine smtbmc yices
"""


def equivalence(netlist, name):
    """1 or 0 from eqy, None when it could not run."""
    if not netlist.is_file():
        fail("equivalent", f"{netlist} is missing")
        return None
    if shutil.which("eqy") is None:
        fail("equivalent", "eqy is not on PATH")
        return None
    EQY_DIR.mkdir(parents=True, exist_ok=True)
    config = EQY_DIR / f"{name}.eqy"
    # Liberty's lgcp_1 has no function, so it stays a box on both sides. The
    # sat strategy is not used because its base case is vacuous with this
    # Yosys (-set-def-formal against -set-init-undef), so it cannot fail.
    config.write_text(EQY_CONFIG.format(liberty=LIBERTY, rtl=RTL, netlist=netlist.resolve(),
                                        top=TOP))
    log = EQY_DIR / f"{name}.log"
    try:
        result = subprocess.run(["eqy", "-f", "-j", "1", "-d", str(EQY_DIR / name), str(config)],
                                cwd=PROJECT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail("equivalent", "eqy timed out")
        return None
    log.write_text(result.stdout + result.stderr)
    if result.returncode == 0 and "Successfully proved designs equivalent" in result.stdout:
        return 1
    if "DONE (FAIL" in result.stdout or "partitions not equivalent" in result.stdout:
        fail("equivalent", f"eqy found the netlist not equivalent, see {log}")
        return 0
    fail("equivalent", f"eqy ended with rc={result.returncode} and no verdict, see {log}")
    return None


# ----------------------------------------------------------------------------
# Layout against netlist
# ----------------------------------------------------------------------------

def lvs_figures():
    try:
        match, count = lvs.check(RESULTS / "6_final.gds", RESULTS / "6_final.cdl", LVS_DIR, TOP)
    except (OSError, lvs.LvsError) as error:
        fail("lvs_match", error)
        return
    if not match:
        fail("lvs_match", f"the final GDS does not match 6_final.cdl, see {LVS_DIR}")
    show("lvs_match", match)
    show("lvs_mismatches", count)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gate", type=Path,
                        help="check only this netlist against the RTL")
    args = parser.parse_args()

    if args.gate:
        verdict = equivalence(args.gate, args.gate.stem)
    else:
        rows = corner_figures()
        drc_figure()
        antenna_figure()
        design_figures(netlist_checks(RESULTS / "6_final.v"))
        leakage_figures(rows)
        verdict = equivalence(RESULTS / "6_final.v", "trim_ctrl")
        lvs_figures()

    if verdict is not None:
        show("equivalent", verdict)
    for failure in failures:
        print(f"report.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
