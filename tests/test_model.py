import pathlib
import subprocess
import sys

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
        for file_name, text in self.files[deck].items():
            (folder / file_name).write_text(text)
        return folder


CORE = " temp-sweep iptat ictat ithreshold ibias ptat_loop ctat_loop vthreshold\n" + "".join(
    f" {t} {90e-9 + 0.3e-9 * t} {100e-9 - 0.2e-9 * t} {110e-9 - 0.2e-9 * t} 6e-8 6e-8 7e-8 {0.33 - 0.001 * t}\n"
    for t in range(0, 72, 2))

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
