"""Tests of the real-number model, its averaged plant and the model bench's fits."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import converter
from measure.waves import WaveError, read_wrdata
from model import bench, plant

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "akispwm_model.sv"), os.path.join(ROOT, "model", "akispwm_model_tb.sv"),
           os.path.join(ROOT, "rtl", "spwm_logic.sv")]
FREQUENCY = np.logspace(1, 7, 601)


def run_model(folder, parameters, arguments):
    """Compile and run the model testbench; returns its waves."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    lines = ["module model_parameters;"]
    lines += [f"  defparam akispwm_model_tb.dut.{name} = {value};" for name, value in parameters.items()]
    lines.append("endmodule")
    (folder / "parameters.sv").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *SOURCES, "parameters.sv"], cwd=folder, check=True)
    done = subprocess.run(["vvp", "-n", "model.vvp", "+waves=waves.txt", *arguments], cwd=folder,
                          capture_output=True, text=True, check=True)
    assert "model: done" in done.stdout
    return read_wrdata(str(folder / "waves.txt"), ("time", "vpos", "il", "ve", "on", "vdd", "ibat", "ivdd", "iload"))


# Output stage with both switches off: a load step on C and its ESR
def test_parked_output_discharges_as_c_and_esr(tmp_path):
    print("model: parked output, 10 mA for 20 us")
    waves = run_model(tmp_path, {"START_VPOS": 2.5}, ["+enable_at=1", "+load_before=0.01", "+load_after=0.01",
                                                      "+stop=20e-6"])
    expected = 2.5 - 0.01 * 20e-6 / 10e-6 - 0.01 * 10e-3
    assert waves["vpos"][-1] == pytest.approx(expected, abs=0.4e-3)
    assert np.max(np.abs(waves["il"])) < 1e-3
    assert np.max(waves["on"]) == 0


# Closed loop at the plan's values: 20 mA, code 5
def test_model_regulates_at_20ma(tmp_path):
    print("model: closed loop at 20 mA, code 5, 120 us")
    waves = run_model(tmp_path, {"START_VPOS": 2.4997, "START_VE": 0.424},
                      ["+load_before=0.02", "+load_after=0.02", "+stop=120e-6"])
    figures = converter.converter_figures(waves, 10e-6)
    assert figures["vpos_error_pct"] < 0.5
    assert 450 < figures["fsw_khz"] < 900
    assert 88 < figures["efficiency_pct"] < 96


# Averaged plant against its closed form
def test_output_current_and_gm_match_closed_form():
    print("model: averaged plant against Io = f (x/G)^2 (L/2) (1/(VBAT - VPOS) + 1/VPOS)")
    blocks = plant.Blocks(vbat=3.6, ramp=0.0, t_cmp=0.0, t_blank=0.0, t_p_on=0.0, t_p_off=0.0)
    above = 0.2
    expected = 1e6 * (above / 1.5) ** 2 * 4.7e-6 / 2 * (1 / 1.1 + 1 / 2.5)
    assert plant.output_current(0.4, 2.5, blocks, forced=True) == pytest.approx(expected, rel=1e-9)
    point = plant.operating_point(expected, 2.5, blocks, forced=True)
    assert point.ve == pytest.approx(0.4, abs=1e-6)
    assert point.gm == pytest.approx(2 * expected / above, rel=1e-3)
    assert point.fsw == 1e6


def test_spwm_term_raises_gm():
    print("model: SPWM adds the frequency's slope to gm")
    blocks = plant.Blocks(vbat=3.6)
    spwm = plant.operating_point(10e-3, 2.5, blocks)
    forced = plant.operating_point(10e-3, 2.5, blocks, forced=True)
    assert spwm.fsw < 1e6
    assert spwm.gm > 1.5 * forced.gm


def test_low_ramp_moves_the_pole_right():
    print("model: without the ramp the plant pole at code 7 and 3.3 V is in the right half plane")
    with_ramp = plant.operating_point(30e-3, 2.7, plant.Blocks(vbat=3.3), forced=True)
    without = plant.operating_point(30e-3, 2.7, plant.Blocks(vbat=3.3, ramp=0.0), forced=True)
    assert with_ramp.pole_hz(10e-6) > 0
    assert without.pole_hz(10e-6) < 0


# Loop gain with a known crossover: an integrator and one period of delay
def integrator_loop(sign=1.0, crossover=10e3, fsw=200e3):
    blocks = plant.Blocks(vbat=3.6, esr=0.0)
    point = plant.OperatingPoint(ve=0.4, fsw=fsw, gm=0.5, go=0.0)
    s = 2j * math.pi * FREQUENCY
    compensator = -sign * np.full(FREQUENCY.shape, 2 * math.pi * crossover * blocks.cout / point.gm, dtype=complex)
    return plant.loop_gain(compensator * s / s, plant.plant(FREQUENCY, point, blocks))


def test_margin_of_an_integrator_with_delay():
    print("model: T = wc/s e^(-s/fsw) has its margin at 90 - 360 fc/fsw")
    pm, crossover = plant.margin(FREQUENCY, integrator_loop())
    assert crossover == pytest.approx(10e3, rel=0.01)
    assert pm == pytest.approx(90 - 360 * 10e3 / 200e3, abs=0.5)


def test_margin_takes_the_last_crossing():
    print("model: the margin is read at the highest of three 0 dB crossings")
    boost = ((1 + 1j * FREQUENCY / 3e3) / (1 + 1j * FREQUENCY / 100e3)) ** 2
    loop = integrator_loop(crossover=1e3, fsw=1e15) * boost
    pm, crossover = plant.margin(FREQUENCY, loop)
    assert np.count_nonzero(np.diff(np.abs(loop) >= 1)) == 3
    assert crossover == pytest.approx(1.11e6, rel=0.02)
    assert pm == pytest.approx(90 + 2 * math.degrees(math.atan(1.11e6 / 3e3) - math.atan(1.11e6 / 100e3)), abs=0.5)


def test_sign_swap_fails():
    print("model: a non-inverting compensator makes positive feedback and must fail")
    with pytest.raises(plant.LoopError, match="positive"):
        plant.margin(FREQUENCY, integrator_loop(sign=-1.0))


def test_loop_without_crossing_fails():
    print("model: a loop gain that never reaches 0 dB gives no margin")
    with pytest.raises(plant.LoopError):
        plant.margin(FREQUENCY, integrator_loop(crossover=1e9))
    with pytest.raises(plant.LoopError):
        plant.margin(FREQUENCY[:1], integrator_loop()[:1])


# Network fit on a synthetic type-II network
def test_network_fit_recovers_r2_c1_c2():
    print("model: the network fit returns R2, C1, C2 of a synthetic VE/VPOS")
    s = 2j * math.pi * FREQUENCY
    r2, c1, c2, rtop = 1.5e6, 25e-12, 0.5e-12, 0.5e6
    impedance = 1 / (s * c2 + s * c1 / (1 + s * r2 * c1))
    fitted = bench.network_fit(FREQUENCY, -impedance / rtop, rtop)
    assert fitted[0] == pytest.approx(r2, rel=0.02)
    assert fitted[1] == pytest.approx(c1, rel=0.02)
    assert fitted[2] == pytest.approx(c2, rel=0.02)


def test_amplifier_fit_reads_gain_and_gbw():
    print("model: DC gain and GBW of a one-pole amplifier")
    gain = 3000 / (1 + 1j * FREQUENCY / (8e6 / 3000))
    dc_gain, gbw = bench.amplifier_fit(FREQUENCY, gain)
    assert dc_gain == pytest.approx(3000, rel=0.01)
    assert gbw == pytest.approx(8e6, rel=0.02)


# VCO fit on a synthetic square law
def test_vco_fit_recovers_the_square_law(tmp_path):
    print("model: f = k (VE - VT)^2 from synthetic CKV edges")
    k, threshold = 5e7, 0.1
    steps = ((0.0, 0.15), (7.01e-6, 0.20), (14.01e-6, 0.25), (18.01e-6, 0.30), (21.01e-6, 0.35))
    rows, time_s, phase = [], 0.0, 0.0
    step = 2e-9
    while time_s < 23e-6:
        above = [level for start, level in steps if time_s >= start][-1]
        phase += k * max(above - threshold, 0) ** 2 * step
        rows.append((time_s, 1.8 * ((phase % 1.0) >= 0.5), 0.2, 0.2 + above, above))
        time_s += step
    path = tmp_path / "vco.txt"
    path.write_text("time ckv vc0 ve step\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows))
    os.environ["SIGNOFF_VDD"] = "1.8"
    fitted_k, fitted_threshold = bench.vco_fit(str(path))
    assert fitted_k == pytest.approx(k, rel=0.03)
    assert fitted_threshold == pytest.approx(threshold, abs=3e-3)


# Missing and garbled inputs
def test_missing_ac_file_fails(tmp_path):
    print("model: a missing AC file fails")
    with pytest.raises(WaveError):
        bench.read_ac(str(tmp_path / "ea_ac_0"))


def test_garbled_ac_file_fails():
    print("model: a garbled AC file fails")
    with pytest.raises(WaveError):
        bench.read_ac(os.path.join(CASES, "model_ac_garbled.txt"))


def test_deck_failure_is_caught(tmp_path):
    print("model: an ngspice log with an error fails the deck")
    log = tmp_path / "broken.log"
    log.write_text("Error: no such vector v(vc)\nsense_gain_v_per_a = 1.5\n")
    with pytest.raises(bench.BenchError):
        bench.read_log("broken.sp", str(log), 0)
    log.write_text("sense_gain_v_per_a = 1.5\n")
    assert bench.read_log("good.sp", str(log), 0) == {"sense_gain_v_per_a": 1.5}
    with pytest.raises(bench.BenchError):
        bench.read_log("crashed.sp", str(log), 1)


def test_bench_needs_signoff_environment(monkeypatch):
    print("model: the bench refuses to run without signoff's folder and netlist")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()
