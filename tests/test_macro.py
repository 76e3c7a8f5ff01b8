"""Tests of the macro bench's post script."""
import numpy as np
import pytest

from measure import read_row, read_table
from test_measure import CASES, OUTPUTS, copy_case, figures, run_garbled, run_post, write_table

# Each output of the case sits this share off its DC value 20 us after the pd edge at 5 us, twice as far at
# 15 us and a quarter as far at 45 us.
OFF = (0.005, -0.012, 0.001, 0.02, -0.003, 0.0005)


def test_macro_post():
    done = run_post("macro_post.py", CASES / "macro_good")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_pct"] == pytest.approx([100 * abs(off) for off in OFF], rel=1e-4)


def test_macro_post_missing(tmp_path):
    folder = copy_case("macro_good", tmp_path)
    (folder / "macro_dc.txt").unlink()
    done = run_post("macro_post.py", folder)
    assert done.returncode != 0
    assert "macro_dc.txt" in done.stderr


def test_macro_post_garbled(tmp_path):
    done = run_garbled("macro_post.py", "macro_good", "macro_pdrelease.txt", "1.02204000e-05", "1.02204000e-O5",
                       tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_macro_post_dead(tmp_path):
    path = copy_case("macro_good", tmp_path) / "macro_dc.txt"
    row = read_row(path) | {"i_isrc1": 1e-10}
    write_table(path, list(row), [list(row.values())])
    done = run_post("macro_post.py", path.parent)
    assert done.returncode != 0
    assert "i_isrc1" in done.stderr


def test_macro_post_not_final(tmp_path):
    # the late current 2 % under the DC value: the transient never reached the operating point
    path = copy_case("macro_good", tmp_path) / "macro_pdrelease.txt"
    table = read_table(path)
    rows = np.column_stack(list(table.values()))
    rows[-1, 1 + OUTPUTS.index("isnk2")] *= 0.98
    write_table(path, list(table), rows)
    done = run_post("macro_post.py", path.parent)
    assert done.returncode != 0
    assert "isnk2" in done.stderr
