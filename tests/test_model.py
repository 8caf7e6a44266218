import os
import pathlib
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from khotsense import model, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
KNOWN_CURVE = ROOT / "tests" / "cases" / "curve_known.csv"

# the curve of tests/cases/curve_known.csv
A = 280.0 / 256
B = -0.13 / 256


def code(degc, b=B):
    return 1 / (A / (np.asarray(degc) + trim.KELVIN) + b)


# conversion through the control's sequence

def test_convert_known_code():
    rng = np.random.default_rng(3)
    codes, clocks = model.convert(5e-6, 4e-6, 32, rng, shape=(500,))
    assert np.all(clocks == 160)
    assert np.all(codes == 40)


def test_convert_swapped_periods_and_window():
    rng = np.random.default_rng(3)
    codes, clocks = model.convert(4e-6, 5e-6, 32, rng, shape=(500,))
    assert np.all(clocks == 128) and np.all(codes == 25)
    codes, clocks = model.convert(5e-6, 4e-6, 256, rng, shape=(500,))
    assert np.all(clocks == 1280) and np.all(codes == 320)


def test_convert_quantization_mean():
    rng = np.random.default_rng(3)
    codes, clocks = model.convert(5.3e-6, 4.1e-6, 32, rng, shape=(20000,))
    assert set(np.unique(clocks)) == {169.0, 170.0}
    assert clocks.mean() == pytest.approx(169.6, abs=0.02)
    # floor of (M + phase)/p sits about half an LSB under M/p
    assert codes.mean() == pytest.approx(169.6 / 4.1 - 0.5 + 0.5 / 4.1, abs=0.03)


def test_convert_saturates_and_refuses_short_period():
    rng = np.random.default_rng(3)
    codes, clocks = model.convert(17e-6, 8e-6, 256, rng, shape=(10,))
    assert np.all(clocks > model.CLOCKS_FULL) and np.all(codes == 0)
    with pytest.raises(ValueError, match="1.5 clocks"):
        model.convert(5e-6, 1.2e-6, 32, rng, shape=(10,))


# error band over dies

def test_error_band_known_and_both_orders():
    errors = np.array([[1.0, -1.0], [3.0, 1.0]])
    band, at = model.error_band([10.0, 20.0], errors)
    assert band == pytest.approx(2 + 3 * np.sqrt(2))
    assert at == 10.0
    band, at = model.error_band([10.0, 20.0], errors[:, ::-1])
    assert band == pytest.approx(2 + 3 * np.sqrt(2))
    assert at == 20.0


def test_error_band_sign_does_not_hide():
    band, _ = model.error_band([0.0], np.array([[-2.0], [-2.0]]))
    assert band == pytest.approx(2.0)


def test_error_band_garbled():
    with pytest.raises(ValueError):
        model.error_band([0.0, 1.0], np.array([[1.0, np.nan], [1.0, 2.0]]))
    with pytest.raises(ValueError):
        model.error_band([0.0, 1.0], np.array([[1.0, 2.0]]))
    with pytest.raises(ValueError):
        model.error_band([0.0], np.array([[1.0, 2.0], [1.0, 2.0]]))


# noise integrals

def test_window_noise_white():
    frequency = np.logspace(-3, 8, 20001)
    density = np.full_like(frequency, 2e-12)
    duration = 1e-3
    expected = 2e-12 / np.sqrt(2 * duration)
    assert model.window_noise(frequency, density, duration, low=1e-3) == pytest.approx(expected, rel=0.02)


def test_band_noise_white_and_empty():
    frequency = np.linspace(0, 1e6, 10001)
    density = np.full_like(frequency, 1e-7)
    assert model.band_noise(frequency, density, 1e5, 5e5) == pytest.approx(1e-7 * np.sqrt(4e5), rel=1e-6)
    with pytest.raises(ValueError):
        model.band_noise(frequency, density, 5e5, 1e5)
    with pytest.raises(ValueError):
        model.window_noise(frequency[:1], density[:1], 1e-3)


# mismatch and oscillator parameters

def test_mismatch_fit_recovers_gain_and_slope():
    sweep = np.arange(0.0, 71.0, 2.0)
    nominal = 1.0 + 0.004 * sweep
    x = (sweep - 35.0) / 35.0
    truth = np.array([[0.02, -0.003], [-0.01, 0.001], [0.005, 0.0]])
    samples = [nominal * np.exp(g + h * x) for g, h in truth]
    coefficients, departure = model.mismatch_fit(sweep, nominal, samples)
    assert np.allclose(coefficients, truth, atol=1e-12)
    assert departure < 1e-12


def test_oscillator_periods_reproduce_the_run():
    run = {"period_ctat": 5e-6, "period_ptat": 4e-6, "dead_ctat": 30e-9, "dead_ptat": 20e-9,
           "trip_ctat": 0.01, "trip_ptat": 0.008, "iptat": 110e-9, "ictat": 90e-9, "ithreshold": 100e-9}
    oscillator = model.Oscillator({27.0: run})
    ctat, ptat = oscillator.periods(27.0, 110e-9, 90e-9, 100e-9)
    assert ctat == pytest.approx(5e-6) and ptat == pytest.approx(4e-6)

    # twice the current halves the ramp time and keeps the dead time
    ctat, ptat = oscillator.periods(27.0, 220e-9, 180e-9, 100e-9)
    assert ctat == pytest.approx(30e-9 + (5e-6 - 30e-9) / 2)
    assert ptat == pytest.approx(20e-9 + (4e-6 - 20e-9) / 2)


# decks and their outputs

HEADER = """* tt
.param MC_MM_SWITCH=0
.include models.spice
.option seed=1
.temp 27
"""


def test_header_mismatch_seed_and_temperature(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    simulator = model.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "header.spice")
    text = simulator.header_for(7, 0.0)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and ".temp 0" in text
    assert ".param MC_MM_SWITCH=0" in simulator.header_for(None, None)


def test_header_without_switch_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(model.SimulationError, match="mismatch switch"):
        model.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "header.spice")


class Written:
    """Stands in for the simulator: each run finds the files given for its deck."""

    def __init__(self, folder, files):
        self.folder = folder
        self.files = files

    def run(self, name, deck, parameters=None, seed=None, temperature=None, cells=(), body=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in self.outputs(deck, parameters or {}, seed, temperature).items():
            (folder / file_name).write_text(text)
        return folder

    def outputs(self, deck, parameters, seed, temperature):
        return self.files[deck]


CORE = " temp-sweep iptat ictat imonitor ithreshold ibias ptat_loop ctat_loop vthreshold\n" + "".join(
    f" {t} {90e-9 + 0.3e-9 * t} {100e-9 - 0.2e-9 * t} {95e-9 + 0.01e-9 * t} {110e-9 - 0.2e-9 * t} 6e-8 6e-8 7e-8 "
    f"{0.33 - 0.001 * t}\n" for t in range(0, 72, 2))

OSCILLATOR = """period_ctat 5e-06
period_ptat 4.2e-06
trip_ctat 0.012
trip_ptat 0.009
dead_ctat 2.2e-08
dead_ptat 1.7e-08
kick_ctat 0.0006
kick_ptat 0.0007
vh 0.3
ptat_loop 6e-08
ctat_loop 7e-08
"""


def test_core_and_oscillator_read(tmp_path):
    simulator = Written(tmp_path, {"core.sp": {"core.dat": CORE}, "oscillator.sp": {"oscillator.out": OSCILLATOR}})
    core = model.core_sweep(simulator, "core")
    assert core[1]["iptat"][0] == pytest.approx(90e-9)
    run = model.oscillator(simulator, core, 27.0)
    assert run["period_ptat"] == pytest.approx(4.2e-6)
    assert run["iptat"] == pytest.approx(90e-9 + 0.3e-9 * 27)


def test_core_with_dead_loop_fails(tmp_path):
    dead = CORE.replace(" 6e-8 6e-8 7e-8", " 6e-8 1e-12 7e-8")
    simulator = Written(tmp_path, {"core.sp": {"core.dat": dead}})
    with pytest.raises(model.SimulationError, match="loop off"):
        model.core_sweep(simulator, "core")


def test_oscillator_missing_or_garbled_fails(tmp_path):
    core = model.core_sweep(Written(tmp_path, {"core.sp": {"core.dat": CORE}}), "core")
    for text in (OSCILLATOR.replace("dead_ptat 1.7e-08\n", ""), OSCILLATOR.replace("1.7e-08", ""),
                 OSCILLATOR.replace("2.2e-08", "3e-06"), OSCILLATOR.replace("ptat_loop 6e-08", "ptat_loop 1e-12")):
        simulator = Written(tmp_path, {"oscillator.sp": {"oscillator.out": text}})
        with pytest.raises(model.SimulationError):
            model.oscillator(simulator, core, 27.0)


# stored typical curve of the one-point trim

def test_stored_curve_known():
    assert model.stored_curve(KNOWN_CURVE) == pytest.approx((A, B), rel=2e-5)


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("# generated\n", "empty"),
    ("temperature,code\n10,298.064\n60,360.329\n", "does not cover 0 to 70"),
    ("temperature,code\n0,286.009\n70,abc\n", "line 3"),
])
def test_stored_curve_fails(tmp_path, content, message):
    path = tmp_path / "typical_curve.csv"
    if content is not None:
        path.write_text(content)
    with pytest.raises(model.SimulationError, match=message):
        model.stored_curve(path)


def test_bench_stops_on_a_missing_curve(tmp_path):
    with pytest.raises(model.SimulationError, match="missing"):
        model.bench(Written(tmp_path, {}), curve_path=tmp_path / "typical_curve.csv")


def test_one_point_errors_on_the_stored_curve():
    temperatures = model.READ_TEMPERATURES
    gain = np.array([0.96, 1.0, 1.05])
    codes = gain[:, None] * code(temperatures)
    errors = model.one_point_errors(codes, gain * code(trim.TRIM_ONE), A, B)
    assert errors.shape == (3, temperatures.size)
    assert np.max(np.abs(errors)) < 1e-9

    # a process whose b lies 5% off the stored curve's
    errors = model.one_point_errors(code(temperatures, B * 1.05)[None, :], [code(trim.TRIM_ONE, B * 1.05)], A, B)
    assert errors[0, 0] == pytest.approx(-0.223, abs=0.01)
    assert errors[0, -1] == pytest.approx(0.374, abs=0.01)
    assert errors[0, 30] == pytest.approx(0.0, abs=1e-9)


def test_curve_written_in_the_stored_form(tmp_path):
    simulator = Written(tmp_path, {"core.sp": {"core.dat": CORE}, "oscillator.sp": {"oscillator.out": OSCILLATOR}})
    figures = model.curve(simulator, "generated by a test")
    path = tmp_path / model.CURVE_NAME
    assert path.read_text().splitlines()[0] == "# generated by a test"
    temperatures, codes = trim.read_curve(path)
    assert np.array_equal(temperatures, model.READ_TEMPERATURES)

    # at 35 degC the periods are the oscillator run's own: M = 256 x 5 clocks, N = floor((M + phase) / 4.2)
    assert codes[35] == pytest.approx(304.0, abs=0.02)
    assert figures["code_27c"] == pytest.approx(codes[27])

    # the same simulations give the same file, as the committed table needs
    text = path.read_text()
    model.curve(simulator, "generated by a test")
    assert path.read_text() == text


def test_command_needs_signoff():
    result = subprocess.run([sys.executable, "-m", "khotsense.model", "bench"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# mean code over clock phases

def test_mean_code_known():
    assert model.mean_code(5e-6, 4e-6, 32) == pytest.approx(40.0, abs=1e-12)
    assert model.mean_code(4e-6, 5e-6, 32) == pytest.approx(25.0, abs=1e-12)

    # M is 161 or 162 (0.4 and 0.6); with p = 4.04 M = 161 reaches 40 for the last 0.4 of the phase
    assert model.mean_code(5.05e-6, 4.04e-6, 32) == pytest.approx(0.4 * 39.4 + 0.6 * 40, abs=1e-9)
    assert model.mean_code(4.04e-6, 5.05e-6, 32) < 26


@pytest.mark.parametrize("ctat, ptat, window", [(5.05e-6, 4.04e-6, 32), (5.3e-6, 4.1e-6, 32), (4.4e-6, 3.7e-6, 256)])
def test_mean_code_matches_conversions(ctat, ptat, window):
    codes, _ = model.convert(ctat, ptat, window, np.random.default_rng(5), shape=(200000,))
    assert model.mean_code(ctat, ptat, window) == pytest.approx(codes.mean(), abs=0.005)


def test_mean_code_refuses_short_period_and_saturation():
    with pytest.raises(ValueError, match="1.5 clocks"):
        model.mean_code(5e-6, 1.2e-6, 32)
    with pytest.raises(ValueError, match="saturate"):
        model.mean_code(17e-6, 8e-6, 256)


def test_smooth_code_known():
    # 256 x 4.4 clocks over 3.7 clocks
    assert model.smooth_code(4.4e-6, 3.7e-6, 256) == pytest.approx((1126.4 + 0.5) / 3.7 - 0.5, rel=1e-12)
    assert model.smooth_code(3.7e-6, 4.4e-6, 256) == pytest.approx((947.2 + 0.5) / 4.4 - 0.5, rel=1e-12)
    with pytest.raises(ValueError, match="1.5 clocks"):
        model.smooth_code(5e-6, 1.2e-6, 32)
    with pytest.raises(ValueError, match="saturate"):
        model.smooth_code(17e-6, 8e-6, 256)


@pytest.mark.parametrize("ctat, ptat", [(4.4e-6, 3.7e-6), (4.6e-6, 2.65e-6), (4.4e-6, 4.9e-6)])
def test_smooth_code_is_the_mean_over_fine_position(ctat, ptat):
    # dies whose CTAT period spreads over several PTAT periods of M
    spread = ctat * (1 + np.linspace(-0.01, 0.01, 4001))
    mean = model.mean_code(spread, ptat, 256) - model.smooth_code(spread, ptat, 256)
    assert np.mean(mean) == pytest.approx(0.0, abs=0.01)
    assert np.max(np.abs(mean)) > 0.1


def test_ptat_for_code_inverts_the_smooth_code():
    ctat = np.array([4.4e-6, 4.6e-6, 4.4e-6])
    codes = np.array([304.37, 444.02, 229.5])
    ptat = model.ptat_for_code(ctat, codes, 256)
    assert model.smooth_code(ctat, ptat, 256) == pytest.approx(codes, rel=1e-12)
    with pytest.raises(ValueError, match="under 1"):
        model.ptat_for_code(ctat, [300.0, 0.5, 300.0], 256)


def test_monitor_count_and_period():
    run = {"period_ctat": 4.4e-6, "period_ptat": 4.66e-6, "dead_ptat": 40e-9}
    monitor = model.Monitor(run)
    count = monitor.count()
    assert count == pytest.approx((1126.4 + 0.5) / 4.66 - 0.5, rel=1e-12)
    assert monitor.period(count) == pytest.approx(4.66e-6, rel=1e-9)

    # twice the current halves the ramp and keeps the dead time
    assert monitor.period(count, 2.0) == pytest.approx(40e-9 + (4.66e-6 - 40e-9) / 2, rel=1e-9)


# mismatch with the monitor

def test_mismatch_fit_recovers_the_monitor():
    sweep = np.arange(0.0, 71.0, 2.0)
    nominal = 1.0 + 0.004 * sweep
    monitor = 0.9 + 0.001 * sweep
    x = (sweep - 35.0) / 35.0
    truth = np.array([[0.02, -0.003, 0.011], [-0.01, 0.001, -0.004], [0.005, 0.0, 0.0]])
    ratios = [nominal * np.exp(g + h * x) for g, h, _ in truth]
    monitors = [monitor * np.exp(m) for _, _, m in truth]
    coefficients, departure = model.mismatch_fit(sweep, nominal, ratios, monitor, monitors)
    assert np.allclose(coefficients, truth, atol=1e-12)
    assert departure < 1e-12
    with pytest.raises(ValueError, match="monitor samples"):
        model.mismatch_fit(sweep, nominal, ratios, monitor, monitors[:2])


def test_draw_dies_keeps_three_coefficients():
    truth = np.random.default_rng(4).multivariate_normal([0, 0, 0], [[1e-3, -2e-4, 8e-4], [-2e-4, 1e-4, -1e-4],
                                                                      [8e-4, -1e-4, 9e-4]], size=30)
    dies = model.draw_dies(truth, np.random.default_rng(1), 20000)
    assert dies.shape == (20000, 3)
    assert np.corrcoef(dies, rowvar=False)[0, 2] == pytest.approx(np.corrcoef(truth, rowvar=False)[0, 2], abs=0.03)


# process of the lot

def all_points():
    return [model.point_name(process, passives) for process in ("tt", "ss", "ff", "sf", "fs")
            for passives in ("typical", "low", "high")]


def quadratic(axes):
    alpha, beta, gamma = np.asarray(axes, dtype=float).T
    return np.exp(0.1 * alpha - 0.03 * alpha ** 2 + 0.05 * beta + 0.02 * beta ** 2 + 0.01 * gamma
                  - 0.004 * gamma ** 2 + 0.02 * alpha * gamma)


def synthetic_lot(temperatures=model.READ_TEMPERATURES):
    """15 points whose codes and monitor counts follow a known function of alpha, beta and gamma."""
    points = all_points()
    axes = np.array([model.point_axes(point) for point in points])
    curves = code(temperatures)[None, :] * quadratic(axes)[:, None]
    monitor = 240 * quadratic(axes) ** 1.5
    column = [int(np.flatnonzero(temperatures == degc)[0]) for degc in (10.0, 60.0)]
    a, b = trim.two_point(curves[:, column[0]], curves[:, column[1]])
    table = trim.MonitorTable(points, monitor, a, b, temperatures, np.zeros_like(temperatures))
    return table, curves


def test_point_names_and_axes():
    assert model.point_axes("tt") == (0, 0, 0)
    assert model.point_axes("ss_rc_low") == (-1, 0, -1)
    assert model.point_axes("sf_rc_high") == (0, 1, 1)
    assert model.point_axes("fs") == (0, -1, 0)
    assert model.point_name("ff", "high") == "ff_rc_high" and model.point_name("ff", "typical") == "ff"
    for name in ("nokit", "tt_rc_hot", "tt_low"):
        with pytest.raises(ValueError, match="none of"):
            model.point_axes(name)


def test_header_point():
    header = ("parameters_fet_ss.spice\nparameters_res_low.spice\n.include rescap/res_low__cap_low.spice\n"
              ".include rescap/res_low__cap_low__lin.spice\n")
    assert model.header_point(header) == "ss_rc_low"
    assert model.header_point(header.replace("_ss", "_tt").replace("low", "typical")) == "tt"
    with pytest.raises(model.SimulationError, match="res low with cap high"):
        model.header_point(header.replace("cap_low", "cap_high"))
    with pytest.raises(model.SimulationError, match="one fet corner"):
        model.header_point(header.replace("parameters_fet_ss.spice", ""))
    with pytest.raises(model.SimulationError, match="no process point"):
        model.header_point(header.replace("_ss", "_nokit"))


def test_process_interpolates_exactly():
    table, curves = synthetic_lot()
    process = model.Process(table, curves)

    # the points themselves, and points between them on the known function
    axes = np.array([[0, 0, 0], [1, 0, 1], [0.5, 0, -0.3], [0, -0.7, 0.2], [-0.4, 0, 0]])
    lot_curves, lot_counts = process.at(axes)
    assert np.allclose(lot_curves, code(model.READ_TEMPERATURES)[None, :] * quadratic(axes)[:, None], rtol=1e-10)
    assert np.allclose(lot_counts, 240 * quadratic(axes) ** 1.5, rtol=1e-10)
    curve_ss, count_ss = process.point("ss_rc_low")
    assert np.allclose(curve_ss, curves[table.points.index("ss_rc_low")]) and count_ss == table.monitor[3 + 1]


def test_process_refuses_an_incomplete_or_inconsistent_table():
    table, curves = synthetic_lot()
    with pytest.raises(model.SimulationError, match="no process point"):
        model.Process(table, curves).point("tt_rc_hot")
    short = trim.MonitorTable(table.points[:14], table.monitor[:14], table.a[:14], table.b[:14],
                              table.curvature_temperatures, table.curvature)
    with pytest.raises(model.SimulationError, match="not the 15"):
        model.Process(short, curves[:14])
    shifted = trim.MonitorTable(table.points, table.monitor, table.a * 1.001, table.b, table.curvature_temperatures,
                                table.curvature)
    with pytest.raises(model.SimulationError, match="10/60 lines"):
        model.Process(shifted, curves)
    renamed = trim.MonitorTable(["tt_rc_warm", *table.points[1:]], table.monitor, table.a, table.b,
                                table.curvature_temperatures, table.curvature)
    with pytest.raises(model.SimulationError, match="none of"):
        model.Process(renamed, curves)


def test_draw_process_is_bounded():
    axes = model.draw_process(np.random.default_rng(2), 20000)
    assert axes.shape == (20000, 3)
    assert np.all(np.abs(axes) <= 1)
    assert np.std(axes, axis=0) == pytest.approx([0.325] * 3, abs=0.01)


def test_process_curves_round_trip(tmp_path):
    table, curves = synthetic_lot()
    path = tmp_path / "process_curves.csv"
    model.write_process_curves(path, model.READ_TEMPERATURES, table.points, curves.T, ["generated by a test"])
    assert path.read_text().splitlines()[0] == "# generated by a test"
    again = model.read_process_curves(path, list(reversed(table.points)))
    assert np.allclose(again, curves[::-1], rtol=1e-8)


@pytest.mark.parametrize("change, message", [
    (None, "missing"),
    (lambda text: "", "not a header"),
    (lambda text: text.replace(",ss_rc_low,", ",ss_rc_lo,"), "are not the monitor table's"),
    (lambda text: text.replace("\n30,", "\n30.5,"), "temperatures"),
    (lambda text: text.replace("\n30,", "\n30,x"), "line 33"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "temperatures"),
    (lambda text: text.replace("\n30,", "\n30,-"), "positive"),
])
def test_process_curves_rejects(tmp_path, change, message):
    table, curves = synthetic_lot()
    path = tmp_path / "process_curves.csv"
    if change is not None:
        model.write_process_curves(path, model.READ_TEMPERATURES, table.points, curves.T, ["generated by a test"])
        path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        model.read_process_curves(path, table.points)


def test_monitor_errors_of_known_dies():
    table = trim.read_monitor_table(ROOT / "tests" / "cases" / "monitor_trim_known.csv")
    temperatures = model.READ_TEMPERATURES
    counts = np.array([215.0, 265.0])
    gain = np.array([0.96, 1.04])
    line = temperatures + trim.curvature_at(table, temperatures)
    ratio = -0.002 + 2.5e-6 * (counts - 240)
    a = gain * 280 / 256
    codes = 1 / (a[:, None] / (line[None, :] + trim.KELVIN) + (ratio * a)[:, None])
    errors = model.monitor_errors(codes, codes[:, 30], counts, table)
    assert np.max(np.abs(errors)) < 1e-6

    # the wrong count reads the die wrong away from the trim point, with the sign of the change in b/a
    errors = model.monitor_errors(codes, codes[:, 30], counts + 20, table)
    assert np.all(np.abs(errors[:, 30]) < 1e-6)
    assert np.all(errors[:, -1] > 1.5) and np.all(errors[:, 0] < -1.0)


def test_characterise_writes_the_point(tmp_path):
    simulator = Written(tmp_path, {"core.sp": {"core.dat": CORE}, "oscillator.sp": {"oscillator.out": OSCILLATOR}})
    figures = model.characterise(simulator, "generated by a test")
    temperatures, codes = trim.read_curve(tmp_path / model.POINT_CURVE_NAME)
    assert np.array_equal(temperatures, model.READ_TEMPERATURES)
    assert figures["code_30c"] == pytest.approx(codes[30])

    # the monitor run gives 256 x 5 clocks over 4.2 us
    assert figures["monitor_count"] == pytest.approx(1280.5 / 4.2 - 0.5, rel=1e-9)
    assert (tmp_path / model.POINT_MONITOR_NAME).read_text() == "monitor_count 304.380952\n"
    assert (tmp_path / "monitor_30c").is_dir()


def test_bench_stops_on_a_missing_monitor_table(tmp_path):
    with pytest.raises(model.SimulationError, match="monitor table is missing"):
        model.bench(Written(tmp_path, {}), curve_path=KNOWN_CURVE, table_path=tmp_path / "monitor_trim.csv")


# characterisation of the process points

def characterise_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("characterise", ROOT / "scripts" / "characterise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_characterise_configuration_holds_the_15_points():
    script = characterise_script()
    config = script.configuration()
    assert [corner["name"] for corner in config["corner"]] == all_points()
    assert {corner["vdd"] for corner in config["corner"]} == {1.2}
    low = next(corner for corner in config["corner"] if corner["name"] == "sf_rc_low")
    assert (low["process"], low["res"], low["cap"]) == ("sf", "low", "low")
    assert "res" not in config["corner"][0]
    assert config["bench"][0]["command"] == "python3 -m khotsense.model characterise"
    assert {cell["name"] for cell in config["cell"]} >= {"khot_core", "khot_timing"}


def test_characterise_curvature_known():
    script = characterise_script()
    temperatures = model.READ_TEMPERATURES
    bend = -0.4 * (temperatures - 10) * (temperatures - 60) / 625
    codes = code(temperatures + bend)
    assert np.allclose(script.curvature(codes), bend, atol=1e-9)


def write_point(folder, curve=True, monitor="monitor_count 241.5\n", drawn=False):
    folder.mkdir(parents=True)
    if curve:
        trim.write_curve(folder / model.POINT_CURVE_NAME, model.READ_TEMPERATURES, code(model.READ_TEMPERATURES),
                         "generated by a test")
    if monitor is not None:
        (folder / model.POINT_MONITOR_NAME).write_text(monitor)
    label = "* khot_monitor, extracted by Magic" if drawn else "* khot_monitor"
    (folder / "cells.spice").write_text(f"{label}\n.subckt khot_monitor vdd vss mon mon_b iptat ictat steered ictat_steered\n.ends\n")


def test_characterise_reads_a_point(tmp_path):
    script = characterise_script()
    write_point(tmp_path / "tt")
    codes, count = script.read_point(tmp_path / "tt")
    assert count == 241.5 and codes[30] == pytest.approx(322.566, abs=1e-3)
    script.check_netlist(tmp_path / "tt", "schematic")
    with pytest.raises(script.CharacteriseError, match="configuration gives it as drawn"):
        script.check_netlist(tmp_path / "tt", "drawn")


@pytest.mark.parametrize("curve, monitor, message", [
    (False, "monitor_count 241.5\n", "missing"),
    (True, None, "missing"),
    (True, "monitor_count x\n", "line 1"),
    (True, "monitor_count -3\n", "not positive"),
])
def test_characterise_refuses_a_bad_point(tmp_path, curve, monitor, message):
    script = characterise_script()
    write_point(tmp_path / "tt", curve, monitor)
    with pytest.raises(script.CharacteriseError, match=message):
        script.read_point(tmp_path / "tt")


def test_characterise_needs_every_point(tmp_path):
    script = characterise_script()
    config = tmp_path / "characterise.toml"
    data = script.configuration()
    config.write_text(script.toml_text(data))
    log = tmp_path / "sim.log"
    log.write_text("Not a sign-off. Configured netlists; runs in runs/spec\n")
    for name in all_points()[:-1]:
        write_point(tmp_path / "runs" / "spec" / "characterise" / name, drawn=script.monitor_source(data) == "drawn")
    with pytest.raises(script.CharacteriseError, match="no run of process point fs_rc_high"):
        script.build_tables(config, tmp_path / "runs", log)
    log.write_text("characterise tt: monitor_count=241.1\n")
    with pytest.raises(script.CharacteriseError, match="did not finish"):
        script.build_tables(config, tmp_path / "runs", log)


def test_characterise_writes_tables_that_the_model_reads(tmp_path):
    script = characterise_script()
    config = tmp_path / "characterise.toml"
    data = script.configuration()
    config.write_text(script.toml_text(data))
    log = tmp_path / "sim.log"
    log.write_text("Not a sign-off. Configured netlists; runs in runs/spec\n")
    table, curves = synthetic_lot()
    for point, count, points_curve in zip(table.points, table.monitor, curves):
        folder = tmp_path / "runs" / "spec" / "characterise" / point
        write_point(folder, monitor=f"monitor_count {count:.9g}\n", drawn=script.monitor_source(data) == "drawn")
        trim.write_curve(folder / model.POINT_CURVE_NAME, model.READ_TEMPERATURES, points_curve, "generated by a test",
                         digits=9)

    built, built_curves, _ = script.build_tables(config, tmp_path / "runs", log)
    script.write_tables(built, built_curves, "schematic", tmp_path)
    assert "from its schematic" in (tmp_path / "monitor_trim.csv").read_text().splitlines()[0]
    again, process = model.monitor_table(tmp_path / "monitor_trim.csv", tmp_path / "process_curves.csv")
    assert again.points == table.points
    assert np.allclose(again.monitor, table.monitor, rtol=1e-8)
    assert np.allclose(again.ratio, table.ratio, rtol=1e-6)
    assert np.max(np.abs(again.curvature)) < 2e-3
    assert np.allclose(process.at([[0.5, 0, 0]])[1], 240 * quadratic([[0.5, 0, 0]]) ** 1.5, rtol=1e-6)


# oscillator mismatch

def test_vary_scales_ramp_and_dead_time():
    assert model.vary(5e-6, 40e-9) == pytest.approx(5e-6)
    assert model.vary(5e-6, 40e-9, 1.01, 1.1, 2.0) == pytest.approx(4.96e-6 * 1.01 / 2 + 44e-9, rel=1e-12)
    assert model.vary(5e-6, 40e-9, 1.1, 1.01) == pytest.approx(4.96e-6 * 1.1 + 40.4e-9, rel=1e-12)


def source_run(ctat=5e-6, ptat=4.2e-6, dead_ctat=40e-9, dead_ptat=30e-9):
    return {"period_ctat": ctat, "period_ptat": ptat, "dead_ctat": dead_ctat, "dead_ptat": dead_ptat,
            "trip_ctat": 0.0, "trip_ptat": 0.0, "iptat": 110e-9, "ictat": 90e-9, "ithreshold": 100e-9}


def test_oscillator_factors_known():
    nominal = model.Oscillator({0.0: source_run(), 70.0: source_run()})
    sample = model.Oscillator({0.0: source_run(ctat=4.96e-6 + 44e-9, ptat=4.17e-6 * 1.02 + 30e-9, dead_ctat=44e-9),
                               70.0: source_run(ctat=4.96e-6 * 0.99 + 40e-9, ptat=4.17e-6 + 27e-9, dead_ptat=27e-9)})
    factors = model.oscillator_factors(nominal, [nominal, sample], [0.0, 35.0, 70.0])
    assert set(factors) == {"q_ctat", "q_ptat", "dead_ctat", "dead_ptat"}
    assert np.allclose(factors["q_ctat"], [[1, 1, 1], [1, 0.995, 0.99]], rtol=1e-12)
    assert np.allclose(factors["q_ptat"], [[1, 1, 1], [1.02, 1.01, 1]], rtol=1e-12)
    assert np.allclose(factors["dead_ctat"], [[1, 1, 1], [1.1, 1.05, 1]], rtol=1e-12)
    assert np.allclose(factors["dead_ptat"], [[1, 1, 1], [1, 0.95, 0.9]], rtol=1e-12)


def test_oscillator_factors_refuse_garbled_samples():
    nominal = model.Oscillator({0.0: source_run(), 70.0: source_run()})
    with pytest.raises(ValueError, match="other temperatures"):
        model.oscillator_factors(nominal, [model.Oscillator({0.0: source_run(), 60.0: source_run()})], [0.0])
    with pytest.raises(ValueError, match="positive ratio"):
        model.oscillator_factors(nominal, [model.Oscillator({0.0: source_run(dead_ptat=0.0), 70.0: source_run()})],
                                 [0.0])
    with pytest.raises(ValueError, match="no oscillator samples"):
        model.oscillator_factors(nominal, [], [0.0])


def test_oscillator_factors_refuse_a_lost_pulse():
    # one of the two measured PTAT periods runs one and a half ramps
    nominal = model.Oscillator({0.0: source_run(), 70.0: source_run()})
    lost = model.Oscillator({0.0: source_run(), 70.0: source_run(ptat=4.17e-6 * 1.25 + 30e-9)})
    with pytest.raises(ValueError, match="part by 22.3% at 70 degC"):
        model.oscillator_factors(nominal, [lost], [0.0])
    lost = model.Oscillator({0.0: source_run(ctat=4.96e-6 * 1.25 + 40e-9), 70.0: source_run()})
    with pytest.raises(ValueError, match="part by 22.3% at 0 degC"):
        model.oscillator_factors(nominal, [lost], [0.0])

    # both phases moved alike, as by the threshold resistor or the offset, pass
    both = model.Oscillator({0.0: source_run(ctat=4.96e-6 * 1.1 + 40e-9, ptat=4.17e-6 * 1.1 + 30e-9),
                             70.0: source_run()})
    assert model.oscillator_factors(nominal, [both], [0.0])["q_ptat"][0, 0] == pytest.approx(1.1)


def test_count_codes_without_jitter_or_quantization():
    shape = (4000,)
    draws = model.draw_conversions(np.random.default_rng(7), shape)
    codes, clocks = model.count_codes(5.3e-6, 4.1e-6, 32, draws)
    again, _ = model.convert(5.3e-6, 4.1e-6, 32, np.random.default_rng(7), shape=shape)
    assert np.array_equal(codes, again)
    smooth, _ = model.count_codes(5.3e-6, 4.1e-6, 32, draws, quantized=False)
    assert np.all(smooth == pytest.approx(model.smooth_code(5.3e-6, 4.1e-6, 32)))

    # 1% of ctat jitter moves each smooth code by the draw's own share, lengthening with a positive draw
    jittered, _ = model.count_codes(5.3e-6, 4.1e-6, 32, draws, ctat_error=0.01, quantized=False)
    expected = model.smooth_code(5.3e-6 * (1 + 0.01 * draws[2]), 4.1e-6, 32)
    assert np.allclose(jittered, expected, rtol=1e-12)
    assert np.all((jittered > smooth) == (draws[2] > 0))
    jittered, _ = model.count_codes(5.3e-6, 4.1e-6, 32, draws, ptat_error=0.01, quantized=False)
    assert np.all((jittered < smooth) == (draws[3] > 0))


def test_count_codes_refuses_short_period_and_saturation():
    draws = model.draw_conversions(np.random.default_rng(7), (10,))
    with pytest.raises(ValueError, match="1.5 clocks"):
        model.count_codes(5e-6, 1.2e-6, 32, draws)
    with pytest.raises(ValueError, match="saturate"):
        model.count_codes(17e-6, 8e-6, 256, draws, quantized=False)
    codes, _ = model.count_codes(17e-6, 8e-6, 256, draws)
    assert np.all(codes == 0)


def test_gather_keeps_keys_and_limits_processes():
    lock = threading.Lock()
    running = [0, 0]

    def task(value):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return 2 * value

    results = model.gather({key: (task, key) for key in range(9)}, processes=3)
    assert results == {key: 2 * key for key in range(9)}
    assert running[1] == 3


def test_gather_raises_the_failure_and_skips_the_rest():
    started = []

    def task(value):
        started.append(value)
        time.sleep(0.01)
        if value == 1:
            raise model.SimulationError("run 1 failed")
        return value

    with pytest.raises(model.SimulationError, match="run 1 failed"):
        model.gather({key: (task, key) for key in range(50)}, processes=1)
    assert len(started) < 50


class Generated(Written):
    """Stands in for the simulator at tt: each deck's output follows the run's temperature and seed.

    The core's ratio takes a gain and a slope from its seed, and each oscillator seed stretches the
    PTAT ramp by 1 + k(seed) u(t), u peaking at 1 at 35 degC and 0.49 at the trim points.
    """

    header = "parameters_fet_tt.spice\n.include rescap/res_typical__cap_typical.spice\n"

    def __init__(self, folder, bow):
        self.folder = folder
        self.bow = bow

    def outputs(self, deck, parameters, seed, temperature):
        if deck == "core.sp":
            gain, slope = (0.0, 0.0) if seed is None else (0.01 * np.sin(seed), 0.003 * np.cos(seed))
            rows = [[t, (90e-9 + 0.3e-9 * t) * np.exp(gain + slope * (t - 35) / 35), 100e-9 - 0.2e-9 * t,
                     95e-9 + 0.01e-9 * t, 110e-9 - 0.2e-9 * t, 6e-8, 6e-8, 7e-8, 0.33 - 0.001 * t]
                    for t in range(0, 72, 2)]
            return {"core.dat": " temp-sweep " + " ".join(model.CORE_COLUMNS) + "\n"
                    + "".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows)}
        if deck in ("oscillator.sp", "oscillator_sources.sp"):
            dead = 40e-9
            target = 246.79 if parameters.get("monitor") else code(temperature)
            ptat = model.CLOCK * (256 * 5 + 0.5) / (target + 0.5)
            if deck == "oscillator_sources.sp" and seed is not None:
                ptat = (ptat - dead) * (1 + self.bow(seed) * (1 - ((temperature - 35) / 35) ** 2)) + dead
            lines = {"period_ctat": 5e-6, "period_ptat": ptat, "trip_ctat": 0.001, "trip_ptat": 0.002,
                     "dead_ctat": dead, "dead_ptat": dead, "vh": 0.3}
            if deck == "oscillator.sp":
                lines.update(kick_ctat=0.0, kick_ptat=0.0, ptat_loop=6e-8, ctat_loop=7e-8)
            return {"oscillator.out": "".join(f"{key} {value:.12g}\n" for key, value in lines.items())}
        frequency = np.logspace(0, 8, 81)
        if deck == "noise.sp":
            return {f"noise_{phase}.dat": f" frequency {phase}_density\n"
                    + "".join(f" {f:.6g} 1e-13\n" for f in frequency) for phase in ("ptat", "ctat")}
        if deck == "comparator.sp":
            return {"comparator.out": "trip 0.3\n",
                    "noise_comp.dat": " frequency input_density\n" + "".join(f" {f:.6g} 1e-8\n" for f in frequency)}
        raise AssertionError(f"no output made for {deck}")


def generated_bench(tmp_path, bow):
    return model.bench(Generated(tmp_path, bow), seeds=range(1, 13), dies=400, oscillator_seeds=range(101, 113))


def test_bench_with_alike_oscillators_has_no_oscillator_term(tmp_path):
    figures = generated_bench(tmp_path, lambda seed: 0.0)
    assert figures["oscillator_ratio_spread_pct"] == 0 and figures["oscillator_bow_spread_pct"] == 0
    assert figures["trim2_error_no_oscillator_degc"] == figures["trim2_error_degc"]
    assert figures["trim2_nominal_die_degc"] < 0.1
    assert (tmp_path / "sources_35c_seed_112").is_dir() and (tmp_path / "sources_monitor_30c_seed_101").is_dir()


def test_bench_draws_the_oscillator_seeds(tmp_path):
    spread = {seed: 0.004 * ((seed * 7) % 12 - 5.5) / 3.45 for seed in range(101, 113)}
    figures = generated_bench(tmp_path, spread.get)
    sigma = np.std(list(spread.values()), ddof=1)

    # the trim points see 0.49 of the stretch, and 27 degC the stretch interpolated between 20 and 35 degC
    assert figures["oscillator_bow_spread_pct"] == pytest.approx(100 * 0.51 * sigma, rel=0.03)
    stretch = np.interp(27.0, [20.0, 35.0], [1 - (15 / 35) ** 2, 1.0])
    ramp = 1 - 40e-9 / (model.CLOCK * 1280.5 / (code(27.0) + 0.5))
    assert figures["oscillator_ratio_spread_pct"] == pytest.approx(100 * sigma * stretch * ramp, rel=0.01)
    assert figures["trim2_error_degc"] > figures["trim2_error_no_oscillator_degc"] + 0.1


def test_bench_stops_on_a_garbled_source_run(tmp_path):
    simulator = Generated(tmp_path, lambda seed: 0.0)
    files = simulator.outputs

    def garbled(deck, parameters, seed, temperature):
        made = files(deck, parameters, seed, temperature)
        if deck == "oscillator_sources.sp" and seed == 105 and temperature == 50.0:
            made["oscillator.out"] = made["oscillator.out"].replace("dead_ptat", "dead_ptt")
        return made

    simulator.outputs = garbled
    with pytest.raises(model.SimulationError, match="sources_50c_seed_105: oscillator.out: no event dead_ptat"):
        model.bench(simulator, seeds=range(1, 5), dies=100, oscillator_seeds=range(101, 107))


SOURCES = "".join(line + "\n" for line in OSCILLATOR.splitlines()
                  if line.split()[0] in model.SOURCE_EVENTS)


def test_oscillator_sources_read(tmp_path):
    core = model.core_sweep(Written(tmp_path, {"core.sp": {"core.dat": CORE}}), "core")
    simulator = Written(tmp_path, {"oscillator_sources.sp": {"oscillator.out": SOURCES}})
    run = model.oscillator_sources(simulator, core, 27.0, seed=104)
    assert run["period_ctat"] == pytest.approx(5e-6) and run["dead_ptat"] == pytest.approx(1.7e-8)
    assert run["iptat"] == pytest.approx(90e-9 + 0.3e-9 * 27) and run["ithreshold"] == pytest.approx(110e-9 - 5.4e-9)
    assert (tmp_path / "sources_27c_seed_104").is_dir()
    run = model.oscillator_sources(simulator, core, 30.0, monitor=True)
    assert run["iptat"] == pytest.approx(95e-9 + 0.3e-9) and (tmp_path / "sources_monitor_30c").is_dir()


def test_oscillator_sources_missing_or_garbled_fails(tmp_path):
    core = model.core_sweep(Written(tmp_path, {"core.sp": {"core.dat": CORE}}), "core")
    for text in (SOURCES.replace("vh 0.3\n", ""), SOURCES.replace("1.7e-08", "-1.7e-08"),
                 SOURCES.replace("2.2e-08", "3e-06"), SOURCES.replace("4.2e-06", "4.2e-06 s")):
        simulator = Written(tmp_path, {"oscillator_sources.sp": {"oscillator.out": text}})
        with pytest.raises(model.SimulationError, match="sources_27c"):
            model.oscillator_sources(simulator, core, 27.0)


TT_HEADER = ("parameters_fet_tt.spice\n.include rescap/res_typical__cap_typical.spice\n"
             ".include rescap/res_typical__cap_typical__lin.spice\n")


def test_table_check_against_a_known_table(tmp_path):
    files = {"core.sp": {"core.dat": CORE}, "oscillator.sp": {"oscillator.out": OSCILLATOR}}
    point = model.characterise(Written(tmp_path / "point", files), "generated by a test")
    _, codes = trim.read_curve(tmp_path / "point" / model.POINT_CURVE_NAME)

    # the table's tt point 2% above this run's count and its code at 30 degC 1% below
    table, curves = synthetic_lot()
    tt = table.points.index("tt")
    monitor = table.monitor.copy()
    monitor[tt] = 1.02 * point["monitor_count"]
    scale = 0.99 * codes[30] / curves[tt][30]
    curves = curves.copy()
    curves[tt] *= scale
    a, b = table.a.copy(), table.b.copy()
    a[tt] /= scale
    b[tt] /= scale
    table = trim.MonitorTable(table.points, monitor, a, b, table.curvature_temperatures, table.curvature)
    trim.write_monitor_table(tmp_path / "monitor_trim.csv", table, ["generated by a test"])
    model.write_process_curves(tmp_path / "process_curves.csv", model.READ_TEMPERATURES, table.points, curves.T,
                               ["generated by a test"])

    simulator = Written(tmp_path / "runs", files)
    simulator.header = TT_HEADER
    figures = model.table_check(simulator, tmp_path / "monitor_trim.csv", tmp_path / "process_curves.csv")
    assert figures["monitor_table_pct"] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)
    assert figures["curve_table_pct"] == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-6)

    # at another process point the same run reads against that point's entry
    simulator.header = TT_HEADER.replace("fet_tt", "fet_ss")
    figures = model.table_check(simulator, tmp_path / "monitor_trim.csv", tmp_path / "process_curves.csv")
    assert abs(figures["monitor_table_pct"] - 100 * (1 / 1.02 - 1)) > 1


def test_table_check_stops_on_a_missing_table(tmp_path):
    simulator = Written(tmp_path, {})
    simulator.header = TT_HEADER
    with pytest.raises(model.SimulationError, match="monitor table is missing"):
        model.table_check(simulator, tmp_path / "monitor_trim.csv", tmp_path / "process_curves.csv")


def fake_ngspice(folder, log):
    """An ngspice on PATH that prints this log and exits 0."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\ncat <<'END'\n" + log + "END\n")
    script.chmod(0o755)
    return f"{script.parent}:{os.environ['PATH']}"


def test_run_is_void_after_the_transient_fallback(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    simulator = model.Simulator(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "header.spice")
    log = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
           "x = 1\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log))
    with pytest.raises(model.SimulationError, match="transient fallback"):
        simulator.run("fallback", None, body="* nothing\n")


def test_run_passes_a_converged_log(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    simulator = model.Simulator(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "header.spice")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Note: Starting dynamic gmin stepping\nx = 1\n"))
    assert (simulator.run("converged", None, body="* nothing\n") / "run.log").read_text().endswith("x = 1\n")
