# ============================================================================
# test_cells.py             mismatch variants of the typed-out netlists
# ============================================================================

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "spice"))
import cells  # noqa: E402

sys.path.pop(0)

NETLISTS = ("bias_ref.spice", "bias_ref2.spice", "tail_bank.spice", "wide_ota.spice")


def devices(text):
    return [line for line in text.splitlines() if re.search(r"\bsg13_lv_[np]mos\b", line)]


def write(folder, *arguments, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cells.py", *arguments, str(folder)])
    monkeypatch.setattr(cells, "matched", set(cells.GROUPS))
    cells.main()
    return {name: (folder / name).read_text() for name in NETLISTS}


def test_every_group_matched_gives_the_committed_netlists(tmp_path, monkeypatch):
    texts = write(tmp_path, "--mismatch", ",".join(cells.GROUPS), monkeypatch=monkeypatch)
    for name in NETLISTS:
        assert texts[name] == (ROOT / "spice" / name).read_text()


def test_ota_split_switches_off_the_bias_chain_only(tmp_path, monkeypatch):
    texts = write(tmp_path, "--mismatch", "ota", monkeypatch=monkeypatch)
    assert not any("mm_ok=0" in line for line in devices(texts["wide_ota.spice"]))
    for name in ("bias_ref.spice", "bias_ref2.spice", "tail_bank.spice"):
        lines = devices(texts[name])
        assert lines and all(line.endswith(" mm_ok=0") for line in lines)


def test_bias_split_switches_off_the_otas_only(tmp_path, monkeypatch):
    texts = write(tmp_path, "--mismatch", "bias", monkeypatch=monkeypatch)
    lines = devices(texts["wide_ota.spice"])
    assert lines and all(line.endswith(" mm_ok=0") for line in lines)
    for name in ("bias_ref.spice", "bias_ref2.spice", "tail_bank.spice"):
        assert not any("mm_ok=0" in line for line in devices(texts[name]))


def test_one_group_keeps_only_its_devices(tmp_path, monkeypatch):
    texts = write(tmp_path, "--mismatch", "ota_pmos", monkeypatch=monkeypatch)
    kept = [line for line in devices(texts["wide_ota.spice"]) if "mm_ok=0" not in line]
    assert kept and all(line.split()[0].startswith("xmp") for line in kept)
    assert all(" w=8u " not in line for line in kept)


@pytest.mark.parametrize("groups", ["", "ota,nonsense"])
def test_unknown_or_empty_group_fails(tmp_path, monkeypatch, groups):
    with pytest.raises(SystemExit):
        write(tmp_path, "--mismatch", groups, monkeypatch=monkeypatch)


def test_variant_refuses_the_committed_folder(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["cells.py", "--mismatch", "ota", str(ROOT / "spice")])
    with pytest.raises(SystemExit):
        cells.main()
