# ============================================================================
# test_trimrecord.py        trim record from written trim runs
# ============================================================================

import numpy as np
import pytest

from sweeps import trimrecord


def write_ac(folder, f0, quality=2.0):
    folder.mkdir(parents=True)
    frequency = f0 / 10 * 10 ** (np.arange(81) / 40)
    s = 1j * frequency / f0
    denominator = s ** 2 + s / quality + 1
    lines = [" frequency bp_mag lp_mag"]
    lines += [f" {f:.8e} {b:.8e} {l:.8e}" for f, b, l in
              zip(frequency, np.abs(s / denominator), np.abs(1 / denominator))]
    (folder / "ac.dat").write_text("\n".join(lines) + "\n")


def write_run(run, code, untrimmed, trimmed, own=None, printed=None):
    write_ac(run / "trim_500_c07", untrimmed)
    for tag, f0 in trimmed.items():
        if not (tag == "500" and code == 7):
            write_ac(run / f"trim_{tag}_c{code:02d}", f0)
        if own:
            write_ac(run / f"own_{tag}_c{code:02d}", own[tag])
    nominal = {"500": 500.0, "8k": 8000.0}
    errors = printed or {tag: 100 * (f0 / nominal[tag] - 1) for tag, f0 in trimmed.items()}
    lines = [f"code = {code}"] + [f"f0_error_{tag}_pct = {value:.6g}" for tag, value in errors.items()]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_run_errors(tmp_path):
    write_run(tmp_path, 4, 530.0, {"500": 499.0, "8k": 8040.0}, own={"500": 550.0, "8k": 8800.0})
    values = trimrecord.trim_run(str(tmp_path), own=True)
    assert values["code"] == 4
    assert values["untrimmed_500_pct"] == pytest.approx(6.0, abs=0.05)
    assert values["trimmed_500_pct"] == pytest.approx(-0.2, abs=0.05)
    assert values["trimmed_8k_pct"] == pytest.approx(0.5, abs=0.05)
    assert values["own_8k_pct"] == pytest.approx(10.0, abs=0.05)


def test_reset_code_kept(tmp_path):
    write_run(tmp_path, 7, 501.0, {"500": 501.0, "8k": 7990.0})
    values = trimrecord.trim_run(str(tmp_path), own=False)
    assert values["untrimmed_500_pct"] == values["trimmed_500_pct"]
    assert "own_500_pct" not in values


def test_missing_run_raises(tmp_path):
    write_run(tmp_path, 4, 530.0, {"500": 499.0, "8k": 8040.0})
    with pytest.raises(trimrecord.RecordError, match="own_500_c04 not found"):
        trimrecord.trim_run(str(tmp_path), own=True)


def test_printed_figure_must_match(tmp_path):
    write_run(tmp_path, 4, 530.0, {"500": 499.0, "8k": 8040.0}, printed={"500": -0.2, "8k": 1.5})
    with pytest.raises(trimrecord.RecordError, match="f0_error_8k_pct differs"):
        trimrecord.trim_run(str(tmp_path), own=False)


def test_log_without_code_raises(tmp_path):
    write_run(tmp_path, 4, 530.0, {"500": 499.0, "8k": 8040.0})
    (tmp_path / "command.log").write_text("f0_error_500_pct = -0.2\n")
    with pytest.raises(trimrecord.RecordError, match="prints no code"):
        trimrecord.trim_run(str(tmp_path), own=False)


def test_record_lines():
    runs = [{"code": 6, "trimmed_500_pct": -0.5}, {"code": 8, "trimmed_500_pct": 0.25}]
    assert trimrecord.array_lines("tt_samples", runs) == [
        "[tt_samples]",
        "code               = [6, 8]",
        "trimmed_500_pct    = [-0.500, 0.250]",
        ""]
