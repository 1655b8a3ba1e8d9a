import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import mismatch_table  # noqa: E402

NAMES = [name for name, *_ in mismatch_table.MODEL_FIGURES]


def write_sample(runs, seed, rt_4u, flag=0, drop=None, text=None):
    folder = runs / "model_mismatch" / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    values = {name: 100.0 if name.startswith("rt_") else 0.5 for name in NAMES}
    values.update({"code_a": 31, "code_b": 33, "code_n": 65, "flag": flag, "rt_4u_kohm": rt_4u})
    lines = ["tnet_fit_ohm = 0.4"] + [f"{name} = {value}" for name, value in values.items() if name != drop]
    (folder / "command.log").write_text(text if text is not None else "\n".join(lines) + "\n")


def row(table, label):
    return next(line for line in table.splitlines() if line.startswith(f"| {label} |")).split(" | ")


def test_model_table_counts_misses_and_picks_the_worst_either_side(tmp_path):
    for seed, rt_4u in [(1, 97.0), (2, 101.0), (10, 102.5)]:
        write_sample(tmp_path, seed, rt_4u, flag=int(seed == 2))
    samples, failed = mismatch_table.model_samples(tmp_path)
    assert list(samples) == [1, 2, 10] and failed == []
    table = mismatch_table.model_tables(samples, failed)
    cells = row(table, "R_T after trim at 4 uA")
    assert cells[1:6] == ["3", "100.2", "2.84", "97", "2"]
    assert row(table, "Flag (a search at code 0 or 63)")[2] == "0.3333"

    for seed, rt_4u in [(1, 98.5), (2, 100.0), (3, 103.0)]:
        write_sample(tmp_path / "high", seed, rt_4u)
    table = mismatch_table.model_tables(*mismatch_table.model_samples(tmp_path / "high"))
    assert row(table, "R_T after trim at 4 uA")[4:6] == ["103", "1"]


def test_model_table_lists_failed_samples(tmp_path):
    for seed in (1, 2):
        write_sample(tmp_path, seed, 100.0)
    write_sample(tmp_path, 3, 100.0, text="Error: block runs failed\n")
    samples, failed = mismatch_table.model_samples(tmp_path)
    assert failed == [3]
    assert "Samples without figures: 1 (seeds 3)" in mismatch_table.model_tables(samples, failed)


def test_model_table_rejects_partial_and_garbled_logs(tmp_path):
    write_sample(tmp_path / "partial", 1, 100.0)
    write_sample(tmp_path / "partial", 2, 100.0, drop="zero_mv")
    with pytest.raises(ValueError):
        mismatch_table.model_samples(tmp_path / "partial")
    write_sample(tmp_path / "garbled", 1, 100.0)
    write_sample(tmp_path / "garbled", 2, 100.0, text="code_a = 31\nrt_4u_kohm = nearly\n")
    with pytest.raises(ValueError):
        mismatch_table.model_samples(tmp_path / "garbled")
    write_sample(tmp_path / "extra", 1, 100.0)
    write_sample(tmp_path / "extra", 2, 100.0, text="".join(f"{name} = 1\n" for name in NAMES + ["rt_kohm"]))
    with pytest.raises(ValueError):
        mismatch_table.model_samples(tmp_path / "extra")
    with pytest.raises(ValueError):
        mismatch_table.model_samples(tmp_path / "empty")
