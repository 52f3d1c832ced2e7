# ============================================================================
# test_netlists.py          netlist rules and bench outputs
# ============================================================================

import importlib
import math
import re
import shlex
import sys
import tomllib

import pytest

from conftest import ROOT, inputs

CONFIGURATION = ROOT / "signoff" / "digsos.toml"
BAND_CONFIGURATION = ROOT / "signoff" / "band4.toml"

# kit devices and their port counts
KIT_DEVICES = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "cap_cmim":     2,
}

# scale column of wrdata for each analysis
SCALES = {"ac": "frequency", "noise": "frequency", "tran": "time"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def configuration(path=CONFIGURATION):
    with open(path, "rb") as handle:
        result = tomllib.load(handle)
    include = result.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        with open(ROOT / name, "rb") as handle:
            included = tomllib.load(handle)
        for key in ("bench", "cell", "spec"):
            result[key] = result.get(key, []) + included.get(key, [])
    return result


CONFIG = configuration()
BAND_CONFIG = configuration(BAND_CONFIGURATION)
BENCHES = CONFIG.get("bench", []) + BAND_CONFIG.get("bench", [])
DECKS = [bench for bench in BENCHES if "command" not in bench]
COMMANDS = [bench for bench in BENCHES if "command" in bench]
POSTED = [bench for bench in BENCHES if "post" in bench]
NOISE = [bench for bench in POSTED if "measure.noise" in bench["post"].split()]
ROWS = [row for row in CONFIG.get("spec", []) + BAND_CONFIG.get("spec", []) if row["figure"].split(".")[0] in {bench["name"] for bench in POSTED}]


def library_schematics():
    schematics = {}
    for config in (CONFIG, BAND_CONFIG):
        library = config["library"]
        overrides = {cell["name"]: cell["schematic"] for cell in config.get("cell", []) if "schematic" in cell}
        schematics.update({cell: overrides.get(cell, library["schematic"].format(cell=cell))
                           for cell in library["cells"]})
    return schematics


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def statements(path):
    # Continuations are joined, comments dropped and "a = b" closed up, so
    # every statement is one list of fields.
    joined = []
    for raw in path.read_text().splitlines():
        text = re.sub(r"\s[;$](\s.*)?$", "", raw).strip()
        if not text or text.startswith("*"):
            continue
        text = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), text)
        text = re.sub(r"\s*=\s*", "=", text)
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)

    # netlist and control parts apart
    netlist, control, inside = [], [], False
    for text in joined:
        word = text.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        else:
            (control if inside else netlist).append(text.split())
    return netlist, control


def subcircuits(paths):
    ports = {}
    for path in paths:
        for fields in statements(path)[0]:
            if fields[0].lower() == ".subckt":
                ports[fields[1].lower()] = len([field for field in fields[2:]
                                                if "=" not in field and field.lower() != "params:"])
    return ports


def instances(path):
    for fields in statements(path)[0]:
        if fields[0].startswith("."):
            continue
        positional = [field for field in fields if "=" not in field and field.lower() != "params:"]
        parameters = {field.split("=")[0].lower() for field in fields if "=" in field}
        yield fields[0], positional[-1].lower(), len(positional) - 2, parameters


SPICE = sorted((ROOT / "spice").glob("*.spice"))
BENCH_FILES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.spice"))
PROJECT = subcircuits(SPICE)
PROJECT_NAMES = set(PROJECT) | set(library_schematics())


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, schematic", sorted(library_schematics().items()))
def test_library_schematic_defines_its_cell(cell, schematic):
    path = ROOT / schematic
    assert path.is_file(), f"{schematic} of library cell {cell} is missing"
    assert cell in subcircuits([path]), f"{schematic} has no .subckt {cell}"


@pytest.mark.parametrize("path", SPICE, ids=lambda path: path.name)
def test_schematic_uses_kit_devices_and_own_cells(path):
    known = {**PROJECT, **KIT_DEVICES}
    for name, model, ports, _ in instances(path):
        assert name[0].lower() == "x", f"{path.name}: {name} is not a kit device or a project subcircuit"
        assert model in known, f"{path.name}: {name} instantiates {model}, not a kit device or project subcircuit"
        assert ports == known[model], f"{path.name}: {name} has {ports} ports, {model} has {known[model]}"


@pytest.mark.parametrize("path", SPICE + BENCH_FILES, ids=lambda path: path.name)
def test_no_multiplier_on_own_cells(path):
    for name, model, _, parameters in instances(path):
        if model in PROJECT_NAMES:
            assert "m" not in parameters, f"{path.name}: {name} ({model}) carries m="


# A command bench links header.spice and cells.spice into each run folder
# and writes setting.spice there.
RUN_FOLDER = {"header.spice", "cells.spice", "setting.spice"}


@pytest.mark.parametrize("path", BENCH_FILES, ids=lambda path: path.name)
def test_included_files_exist(path):
    for fields in statements(path)[0]:
        if fields[0].lower() == ".include" and fields[1] not in RUN_FOLDER:
            target = fields[1].strip("\"'").replace("$ROOT", str(ROOT))
            assert (ROOT / target).is_file(), f"{path.name} includes {fields[1]}, which is missing"


# ----------------------------------------------------------------------------
# Benches and their scripts
# ----------------------------------------------------------------------------

def post_arguments(bench):
    words = shlex.split(bench["post"])
    assert words[:2] == ["python3", "-m"] and words[2].startswith("measure."), \
        f"{bench['name']}: post is not a measure script: {bench['post']}"
    return " ".join([words[2].removeprefix("measure.")] + words[3:])


def script(bench):
    return post_arguments(bench).split()[0]


def written(deck):
    # wrdata lines with the analysis that made their plot and the settings in force
    analysis, settings, files = None, set(), {}
    for fields in statements(deck)[1]:
        word = fields[0].lower()
        if word in SCALES or word in ("op", "dc"):
            analysis = fields
        elif word == "set":
            settings.add(fields[1].split("=")[0].lower())
        elif word == "wrdata":
            vectors = [re.sub(r"^v\((.*)\)$", r"\1", vector.lower()) for vector in fields[2:]]
            files[fields[1]] = (analysis, set(settings), vectors)
    return files


def option(arguments, name):
    words = arguments.split()
    return value(words[words.index(name) + 1])


@pytest.mark.parametrize("bench", DECKS, ids=lambda bench: bench["name"])
def test_bench_deck_exists(bench):
    assert (ROOT / bench["deck"]).is_file(), f"{bench['name']}: {bench['deck']} is missing"


# The model bench runs its own decks, each with the corner's header and
# the cells it lists.
@pytest.mark.parametrize("deck", ["model/char.sp", "model/transistor.sp", "model/section.sp", "model/thd.sp"])
def test_model_decks_take_the_corner(deck):
    text = (ROOT / deck).read_text()
    assert ".include header.spice" in text
    if deck in ("model/char.sp", "model/transistor.sp"):
        assert ".include cells.spice" in text


def test_model_bench_lists_every_leaf_cell():
    (bench,) = [bench for bench in COMMANDS if bench["name"] == "model"]
    assert sorted(bench["cell"]) == sorted(CONFIG["library"]["cells"])


@pytest.mark.parametrize("bench", BAND_CONFIG.get("bench", []), ids=lambda bench: bench["name"])
def test_band4_command_bench_lists_every_cell(bench):
    if "command" in bench:
        assert sorted(bench["cell"]) == sorted(BAND_CONFIG["library"]["cells"])


@pytest.mark.parametrize("bench", POSTED, ids=lambda bench: bench["name"])
def test_deck_writes_what_its_script_reads(bench):
    deck = ROOT / bench["deck"]
    assert deck.is_file(), f"{bench['name']}: {bench['deck']} is missing"
    name, columns = inputs(post_arguments(bench))

    files = written(deck)
    assert name in files, f"{bench['name']}: the deck writes {sorted(files) or 'nothing'}, the script reads {name}"
    analysis, settings, vectors = files[name]
    assert {"wr_vecnames", "wr_singlescale"} <= settings, \
        f"{bench['name']}: wrdata {name} without wr_vecnames and wr_singlescale"
    assert analysis and analysis[0].lower() in SCALES, f"{bench['name']}: wrdata {name} follows no ac, noise or tran"
    scale = SCALES[analysis[0].lower()]
    assert columns[0] == scale, f"{bench['name']}: {name} starts with {scale}, not {columns[0]}"
    missing = [column for column in columns[1:] if column not in vectors]
    assert not missing, f"{bench['name']}: {name} lacks {missing}"


@pytest.mark.parametrize("bench", NOISE, ids=lambda bench: bench["name"])
def test_noise_sweep_covers_the_band(bench):
    # A decade sweep stops at its last grid point below the stop value.
    arguments = post_arguments(bench)
    analysis = written(ROOT / bench["deck"])[inputs(arguments)[0]][0]
    assert [word.lower() for word in analysis[3:4]] == ["dec"], f"{bench['name']}: not a decade sweep"
    points, start, stop = int(analysis[4]), value(analysis[5]), value(analysis[6])
    last = start * 10 ** (math.floor(points * math.log10(stop / start) + 1e-9) / points)
    assert start <= option(arguments, "--low"), f"{bench['name']}: sweep starts at {start:g} Hz"
    assert last >= option(arguments, "--high") * (1 - 1e-9), \
        f"{bench['name']}: last point at {last:g} Hz, short of --high {option(arguments, '--high'):g} Hz"


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row["name"])
def test_row_figure_is_printed(row):
    bench_name, figure = row["figure"].split(".", 1)
    bench = next(bench for bench in POSTED if bench["name"] == bench_name)
    source = (ROOT / "measure" / f"{script(bench)}.py").read_text()
    deck = (ROOT / bench["deck"]).read_text()
    assert f'"{figure}"' in source or re.search(rf"\b{figure}\b", deck), \
        f"{row['name']}: neither measure.{script(bench)} nor {bench['deck']} prints {figure}"


# ----------------------------------------------------------------------------
# Typed-out netlists
# ----------------------------------------------------------------------------

def generator():
    sys.path.insert(0, str(ROOT / "spice"))
    try:
        return importlib.import_module("cells")
    finally:
        sys.path.pop(0)


@pytest.mark.parametrize("name", ["bias_ref.spice", "bias_ref2.spice", "tail_bank.spice", "wide_ota.spice"])
def test_typed_out_netlist_matches_its_script(name):
    assert (ROOT / "spice" / name).read_text() == generator().texts()[name]


# ----------------------------------------------------------------------------
# Drawn and estimated parts
# ----------------------------------------------------------------------------

def owners(path):
    # (subcircuit or None for the top level, model) of every instance
    owner = None
    for fields in statements(path)[0]:
        word = fields[0].lower()
        if word == ".subckt":
            owner = fields[1].lower()
        elif word == ".ends":
            owner = None
        elif not word.startswith("."):
            positional = [field for field in fields if "=" not in field]
            yield owner, positional[-1].lower()


# Every capacitor is drawn: the node capacitors in node_cap, and band4's
# 1 pF on the first section's LP in band4 itself.
CAPACITOR_OWNERS = ("node_cap", "band4")


@pytest.mark.parametrize("path", SPICE + BENCH_FILES, ids=lambda path: path.name)
def test_capacitors_only_in_drawn_cells(path):
    for owner, used in owners(path):
        if used == "cap_cmim":
            assert owner in CAPACITOR_OWNERS, \
                f"{path.name}: cap_cmim in {owner or 'the top level'}, not in {' or '.join(CAPACITOR_OWNERS)}"


# Every run between blocks is drawn and extracted, so no netlist may carry
# an estimated wire load.
@pytest.mark.parametrize("path", SPICE + BENCH_FILES, ids=lambda path: path.name)
def test_no_estimated_wire_load(path):
    for owner, used in owners(path):
        assert used != "cparasitic", f"{path.name}: cparasitic in {owner or 'the top level'}"
