# ----------------------------------------------------------------------
# test_startup.py
# settling times of the power-up bench
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup  # noqa: E402

LOG = "RAW vsg 1.5\nRAW x 2.3\nRAW branch 1.6e-05\n"


def ramp(settle=20e-6, stop=200e-6, step=1e-6, late=None):
    """Waveforms that rise linearly to their final values at `settle`."""
    rows = ["time vsg x branch"]
    count = round(stop / step)
    for index in range(count + 1):
        time = index * step
        share = min(1.0, time / settle)
        if late is not None and time >= late:
            share = 0.9
        rows.append(f"{time:.9e} {1.5 * share:.9e} {2.3 * share:.9e} {16e-6 * share:.9e}")
    return "\n".join(rows) + "\n"


# ---- settling --------------------------------------------------------

def test_linear_ramp_settles_where_it_enters_the_band():
    result = startup.figures(LOG, ramp(settle=20e-6))
    # 1 % below the end of a ramp that ends at 20 us
    assert result["settle_vbp_us"] == pytest.approx(19.0, abs=1.0)
    assert result["settle_us"] == max(result["settle_vbp_us"], result["settle_vbc_us"],
                                      result["settle_branch_us"])


def test_just_outside_band_counts_as_unsettled():
    times = [0.0, 1e-6, 2e-6, 3e-6, 100e-6]
    values = [0.0, 1.0, 0.9899, 1.0, 1.0]
    assert startup.settle_time(times, values, 1.0) == pytest.approx(2e-6)
    values[2] = 0.9901
    assert startup.settle_time(times, values, 1.0) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [(5e-6, 30e-6), (30e-6, 5e-6)])
def test_latest_signal_sets_the_figure(order):
    early, late = order
    rows = ["time vsg x branch"]
    for index in range(201):
        time = index * 1e-6
        vsg = 1.5 * min(1.0, time / early)
        x = 2.3 * min(1.0, time / late)
        rows.append(f"{time:.6e} {vsg:.6e} {x:.6e} 1.6e-05")
    result = startup.figures(LOG, "\n".join(rows) + "\n")
    assert result["settle_us"] == pytest.approx(max(early, late) * 1e6, abs=1.5)


def test_signal_off_at_the_end_fails():
    with pytest.raises(startup.StartupError, match="not settled"):
        startup.figures(LOG, ramp(late=195e-6))


# ---- refused inputs --------------------------------------------------

def test_missing_operating_point_fails():
    with pytest.raises(startup.StartupError, match="branch"):
        startup.figures("RAW vsg 1.5\nRAW x 2.3\n", ramp())


@pytest.mark.parametrize("log, message", [
    ("RAW vsg abc\nRAW x 2.3\nRAW branch 1e-5\n", "not a number"),
    ("RAW vsg 1.5\nRAW vsg 1.5\nRAW x 2.3\nRAW branch 1e-5\n", "twice"),
    ("RAW vsg\nRAW x 2.3\nRAW branch 1e-5\n", "line 1: expected 'RAW name value'"),
    ("RAW vsg 0\nRAW x 2.3\nRAW branch 1e-5\n", "zero"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.figures(log, ramp())


@pytest.mark.parametrize("data, message", [
    ("", "empty"),
    ("time vsg x\n0 1 2\n", "no column branch"),
    ("vsg x branch\n0 1 2\n1 1 2\n", "scale vsg, not time"),
    ("time vsg x branch\n0 1 2 3\n", "fewer than two"),
    ("time vsg x branch\n0 1 2 3\n1e-6 1 2\n", "columns"),
    ("time vsg x branch\n0 1 2 3\n0 1 2 3\n", "do not rise"),
    ("time vsg x branch\n0 1 2 3\n1e-6 1 inf 3\n", "inf"),
])
def test_garbled_waveforms_fail(data, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.figures(LOG, data)


def test_main_fails_without_files(tmp_path, capsys):
    assert startup.main([str(tmp_path / "run.log"), str(tmp_path / "startup.txt")]) == 1
    assert "startup:" in capsys.readouterr().err
