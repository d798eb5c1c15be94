import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)

from measure import review  # noqa: E402
from measure.converter import MeasureError  # noqa: E402
from measure.waves import WaveError, read_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name, bench):
    needed, _ = review.BENCHES[bench]
    return read_wrdata(os.path.join(CASES, name), needed)


# load step
def test_step_decaying_ring():
    figures = review.step_figures(case("review_step_decay.txt", "step"))
    assert figures["step_us"] == pytest.approx(10.05, abs=0.01)
    assert figures["vpos_before_v"] == pytest.approx(2.5, abs=1e-4)
    assert figures["undershoot_mv"] == pytest.approx(30.0, abs=1.0)
    assert figures["ring_first_mv"] == pytest.approx(38.0, abs=1.5)
    assert figures["ring_ratio"] == pytest.approx(0.9 ** 20, abs=0.01)
    assert figures["final_crossings"] == 28
    assert figures["final_error_pct"] == pytest.approx(0.408, abs=0.01)
    assert figures["fsw_after_khz"] == pytest.approx(500.0, rel=1e-3)


def test_step_sustained_ring_does_not_decay():
    figures = review.step_figures(case("review_step_sustained.txt", "step"))
    assert figures["ring_ratio"] == pytest.approx(1.0, abs=0.03)
    assert figures["undershoot_mv"] == pytest.approx(30.0, abs=1.0)


def test_step_needs_a_step():
    waves = case("review_step_decay.txt", "step")
    waves["iload"] = waves["iload"] * 0 + 5e-3
    with pytest.raises(MeasureError, match="no load step"):
        review.step_figures(waves)


def test_crossings_ignore_the_band():
    assert review.level_crossings([1.0, -1.0, 1.0, 0.1e-3, -0.1e-3, 1.0], 0.0) == 2
    assert review.level_crossings([3e-3, 2e-3, 1e-3, 0.5e-3], 0.0) == 0


# DCM boundary
def test_dcm_figures():
    figures = review.ccm_figures(case("review_dcm.txt", "ccm"), vbat=3.3)
    assert figures["il_at_set_ma"] == pytest.approx(2.0, abs=0.05)
    assert figures["il_peak_ma"] == pytest.approx(102.0, abs=0.1)
    assert figures["peak_spread_pct"] == pytest.approx(100 * 4 / 102, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["fsw_khz"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["vbat_v"] == pytest.approx(3.3)


def test_ccm_current_at_set_is_seen():
    figures = review.ccm_figures(case("review_ccm.txt", "ccm"))
    assert figures["il_at_set_ma"] == pytest.approx(40.0, abs=0.1)


def test_ccm_wrong_battery_fails():
    with pytest.raises(MeasureError, match="VBAT"):
        review.ccm_figures(case("review_dcm.txt", "ccm"), vbat=3.6)


# skip, power-up and enable
def test_skip_figures():
    figures = review.skip_figures(case("review_skip.txt", "skip"))
    assert figures["max_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["pulses"] == 7


def test_powerup_figures():
    figures = review.powerup_figures(case("review_powerup.txt", "powerup"))
    assert figures["il_peak_ma"] == pytest.approx(250.0, abs=0.5)
    assert figures["overshoot_pct"] == pytest.approx(2.4, abs=0.01)
    assert figures["max_error_pct"] == pytest.approx(2.4, abs=0.01)
    assert figures["first_pulse_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["pulses"] == 11
    assert figures["idle_pulses"] == 1


def test_enable_counts_after_release_only():
    figures = review.enable_figures(case("review_enable.txt", "enable"))
    assert figures["release_us"] == pytest.approx(50.0, abs=0.01)
    assert figures["max_error_pct"] == pytest.approx(1.2, abs=0.01)
    assert figures["first_pulse_us"] == pytest.approx(2.5, abs=0.01)
    assert figures["pulses_while_disabled"] == 0


# bad input
def test_truncated_file_fails():
    with pytest.raises(WaveError, match="columns"):
        case("review_truncated.txt", "powerup")


def test_missing_vector_fails():
    with pytest.raises(WaveError, match="no vector il"):
        case("review_skip.txt", "powerup")


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.review", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures():
    result = run_command("skip", "--waves", os.path.join(CASES, "review_skip.txt"))
    assert result.returncode == 0
    assert "pulses = 7" in result.stdout


def test_command_missing_file_fails():
    result = run_command("step", "--waves", os.path.join(CASES, "no_such_file.txt"))
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr


# DIM_P step with a known undershoot and overshoot
def dim_figures_with_dips(time, target):
    """Figures of a VPOS that follows target but for a 2 % dip after the step down
    and a 1 % peak after the step back up."""
    vpos = target.copy()
    vpos[(time > 150e-6) & (time < 160e-6)] = 2.2 * (1 - 0.02)
    vpos[(time > 210e-6) & (time < 215e-6)] = 2.5 * (1 + 0.01)
    return review.dim_figures({"time": time, "vpos": vpos, "target": target})


def test_dim_step_figures():
    time = np.arange(0.0, 300e-6, 0.1e-6)
    target = np.where((time >= 10e-6) & (time < 200e-6), 2.2, 2.5)
    figures = dim_figures_with_dips(time, target)
    assert figures["undershoot_down_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["overshoot_up_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["error_down_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_up_pct"] == pytest.approx(0.0, abs=1e-6)


# DIM_P step whose 2 ns target edges are sampled inside the edge
def test_dim_target_read_after_its_edge():
    coarse = np.arange(0.0, 300e-6, 0.1e-6)
    inside = np.array([10e-6 + 0.2e-9, 10e-6 + 0.6e-9, 200e-6 + 0.4e-9, 200e-6 + 1.2e-9])
    time = np.unique(np.concatenate((coarse, inside)))
    target = np.interp(time, [0, 10e-6, 10e-6 + 2e-9, 200e-6, 200e-6 + 2e-9, 300e-6],
                       [2.5, 2.5, 2.2, 2.2, 2.5, 2.5])
    figures = dim_figures_with_dips(time, target)
    assert figures["target_down_v"] == pytest.approx(2.2, abs=1e-9)
    assert figures["target_up_v"] == pytest.approx(2.5, abs=1e-9)
    assert figures["undershoot_down_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["overshoot_up_pct"] == pytest.approx(1.0, abs=1e-6)


def test_dim_step_and_back_settle_at_once():
    time = np.arange(0.0, 300e-6, 0.1e-6)
    target = np.where((time >= 10e-6) & (time < 200e-6), 2.2, 2.5)
    figures = dim_figures_with_dips(time, target)
    assert figures["settle_down_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_up_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_down_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["undershoot_up_pct"] == pytest.approx(0.0, abs=1e-9)


# DIM_P single step, 2.7 to 2.0 V, within 3 % from 74 us
def test_dim_single_step_down():
    figures = review.dim_figures(case("review_dim_down.txt", "dim"))
    assert figures["step_down_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["from_down_v"] == pytest.approx(2.7, abs=1e-6)
    assert figures["target_down_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["settle_down_us"] == pytest.approx(64.0, abs=0.05)
    assert figures["undershoot_down_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["overshoot_down_pct"] == pytest.approx(0.58, abs=0.01)
    assert figures["error_down_pct"] == pytest.approx(0.0, abs=0.01)
    assert "step_up_us" not in figures


def test_dim_settle_counts_the_last_entry():
    waves = case("review_dim_down.txt", "dim")
    late = (waves["time"] > 150e-6) & (waves["time"] < 151e-6)
    waves["vpos"][late] = 2.1
    figures = review.dim_figures(waves)
    assert figures["settle_down_us"] == pytest.approx(141.0, abs=0.15)


def test_dim_never_within_band_gives_no_number():
    figures = review.dim_figures(case("review_dim_short.txt", "dim"))
    assert isinstance(figures["settle_up_us"], review.NotGiven)
    assert "never enters 3 % of 2.7 V" in figures["settle_up_us"].reason
    assert isinstance(figures["overshoot_up_pct"], review.NotGiven)
    assert figures["error_up_pct"] == pytest.approx(100 * (2.7 - 2.47) / 2.7, abs=0.05)
    result = run_command("dim", "--waves", os.path.join(CASES, "review_dim_short.txt"))
    assert result.returncode == 0
    assert "settle_up_us: VPOS never enters 3 % of 2.7 V" in result.stdout
    assert "settle_up_us =" not in result.stdout
    assert "overshoot_up_pct =" not in result.stdout


def test_dim_outside_band_at_the_end_gives_no_number():
    waves = case("review_dim_down.txt", "dim")
    waves["vpos"][waves["time"] > 240e-6] = 2.1
    figures = review.dim_figures(waves)
    assert isinstance(figures["settle_down_us"], review.NotGiven)
    assert "outside it at the end" in figures["settle_down_us"].reason


def test_dim_needs_a_step():
    time = np.arange(0.0, 300e-6, 0.1e-6)
    target = np.full_like(time, 2.5)
    with pytest.raises(MeasureError, match="0 target steps"):
        review.dim_figures({"time": time, "vpos": target.copy(), "target": target})


def test_dim_three_steps_fail():
    time = np.arange(0.0, 300e-6, 0.1e-6)
    target = np.where(time < 10e-6, 2.5, np.where(time < 100e-6, 2.2, np.where(time < 200e-6, 2.5, 2.2)))
    with pytest.raises(MeasureError, match="more than 2 target steps"):
        review.dim_figures({"time": time, "vpos": target.copy(), "target": target})


# start levels of a converter run
def run_start_levels(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "start_levels.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_start_levels_print_the_last_set():
    result = run_start_levels(os.path.join(CASES, "review_step_decay.txt"))
    assert result.returncode == 0, result.stderr
    assert "ve_last_v = 0.36" in result.stdout
    assert "ve_move_last_mv = 0" in result.stdout
    moved = [line for line in result.stdout.splitlines() if line.startswith("vpos_move_mv = ")]
    assert len(moved) == 1
    assert float(moved[0].split("=")[1]) == pytest.approx(-14.05, abs=0.01)


def test_start_levels_read_the_run_folder(tmp_path):
    missing = run_start_levels(folder=str(tmp_path))
    assert missing.returncode == 1
    assert "no such waveform file" in missing.stderr
    assert run_start_levels().returncode == 1


def test_start_levels_need_ve():
    result = run_start_levels(os.path.join(CASES, "review_dim_short.txt"))
    assert result.returncode == 1
    assert "no vector on" in result.stderr
