"""Tests of the tap bench's post script."""
import numpy as np
import pytest

from test_measure import CASES, OUTPUTS, copy_case, figures, run_garbled, run_post, write_table

# tap_good: each output's tap current off its clear pin by a known share, the tapped pins at a few nA, and the
# untapped outputs moved by 0.01 to 0.04 %, the larger move of isnk1 before the smaller and of isnk0 after it
EXPECTED = {
    "ratio_pct": [0.1, 0.05, 0.0, 0.2, 0.03, 0.01],
    "idle_ua": [0.005],
    "pin_ua": [0.002, 0.001, 0.0, 0.003, 0.0, 0.004],
    "others_pct": [0.04, 0.02, 0.0, 0.0, 0.0, 0.0],
    "disabled_ua": [0.001, 0.002, 0.003, 0.004, 0.005, 0.006],
    "disabled_move_pct": [0.0, 0.0, 0.0, 0.03, 0.01, 0.0],
}


def test_tap_post():
    done = run_post("tap_post.py", CASES / "tap_good")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == list(EXPECTED)
    for name, values in EXPECTED.items():
        assert found[name] == pytest.approx(values, rel=1e-3, abs=1e-6), name


def test_tap_post_source_sign(tmp_path):
    # a source's tap current read as if it ran into the pin is twice its own current off
    done = run_garbled("tap_post.py", "tap_good", "tap_16.txt", "-9.952985e-06", "9.952985e-06", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ratio_pct"][4] == pytest.approx(200.03, rel=1e-3)


def test_tap_post_dead_output(tmp_path):
    done = run_garbled("tap_post.py", "tap_good", "tap_0.txt", "9.98e-06", "0.0", tmp_path)
    assert done.returncode != 0
    assert "isnk2" in done.stderr


def test_tap_post_missing(tmp_path):
    folder = copy_case("tap_good", tmp_path)
    (folder / "tap_115.txt").unlink()
    done = run_post("tap_post.py", folder)
    assert done.returncode != 0
    assert "tap_115.txt" in done.stderr


def test_tap_post_garbled(tmp_path):
    done = run_garbled("tap_post.py", "tap_good", "tap_4.txt", "9.996e-06", "9.996e-O6", tmp_path)
    assert done.returncode != 0


# Tap settling: each untapped output recovers as a * exp(-(t - event) / tau) from its clear value, so it is back
# within 1 % after tau ln(100 |a|)
FINALS = (10.0e-6, 10.05e-6, 9.98e-6, 10.02e-6, 9.95e-6, 10.1e-6)
RECOVERY = {  # event time: {output: (a, tau)}
    5e-6: {"isnk1": (0.05, 1e-6), "isrc0": (0.03, 2e-6)},
    65e-6: {"isrc0": (-0.1, 0.5e-6), "isrc1": (0.02, 1e-6)},
}


def settle_case(folder, recovery=RECOVERY, end=95e-6):
    folder.mkdir()
    names = [f"i_{output}" for output in OUTPUTS]
    write_table(folder / "tap_settle_dc.txt", ["pd_src"] + names, [[0, *FINALS]])
    t = np.arange(0, end + 1e-12, 10e-9)
    columns = [t]
    for output, final in zip(OUTPUTS, FINALS):
        i = np.full_like(t, final)
        for start, shapes in recovery.items():
            if output in shapes:
                a, tau = shapes[output]
                later = t >= start
                i[later] = final * (1 + a * np.exp(-(t[later] - start) / tau))
        # tapped outputs leave their pins, and must not count
        if output == "isnk0":
            i[(t > 5e-6) & (t < 35e-6)] = 0
        if output.startswith("isnk"):
            i[t > 65e-6] = 0
        columns.append(i)
    write_table(folder / "tap_settle.txt", ["time"] + names, np.array(columns).T)
    return folder


def test_tap_settle_post(tmp_path):
    done = run_post("tap_settle_post.py", settle_case(tmp_path / "case"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["tap_settle_us"] == pytest.approx([2 * np.log(3), 0.0, 0.5 * np.log(10)], rel=2e-3,
                                                                  abs=1e-3)


def test_tap_settle_post_unsettled(tmp_path):
    # isrc1 still 2 % low when the four sinks are set
    recovery = {5e-6: {"isrc1": (-0.02, 1.0)}}
    done = run_post("tap_settle_post.py", settle_case(tmp_path / "case", recovery))
    assert done.returncode != 0
    assert "isnk0 set" in done.stderr


def test_tap_settle_post_short(tmp_path):
    done = run_post("tap_settle_post.py", settle_case(tmp_path / "case", end=80e-6))
    assert done.returncode != 0
    assert "before the last window" in done.stderr


def test_tap_settle_post_missing(tmp_path):
    folder = settle_case(tmp_path / "case")
    (folder / "tap_settle_dc.txt").unlink()
    done = run_post("tap_settle_post.py", folder)
    assert done.returncode != 0
    assert "tap_settle_dc.txt" in done.stderr


def test_tap_settle_post_garbled(tmp_path):
    folder = settle_case(tmp_path / "case")
    path = folder / "tap_settle_dc.txt"
    path.write_text(path.read_text().replace("e-05", "e-0S", 1))
    done = run_post("tap_settle_post.py", folder)
    assert done.returncode != 0
