import pathlib
import subprocess
import sys

import numpy as np
import pytest

from khotsense import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent

# code 286 at 0 degC to 373 at 70 degC, ratio 1.25 at 27 degC
A = 280.0 / 256
B = -0.13 / 256
SWEEP = np.array([0.0, 10.0, 27.0, 45.5, 60.0, 70.0])


def code(degc, a=A, b=B):
    return 1 / (a / (np.asarray(degc) + trim.KELVIN) + b)


def text(value):
    return repr(float(value))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "khotsense.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# known curve

@pytest.mark.parametrize("low, high", [(10.0, 60.0), (60.0, 10.0)])
def test_two_point_reads_back_the_curve_in_either_order(low, high):
    a, b = trim.fit([low, high], code([low, high]))
    assert a == pytest.approx(A, rel=1e-12)
    assert b == pytest.approx(B, rel=1e-10)
    assert np.max(np.abs(trim.temperature(code(SWEEP), a, b) - SWEEP)) < 1e-9


def test_least_squares_over_more_points():
    a, b = trim.fit(SWEEP, code(SWEEP))
    assert (a, b) == pytest.approx((A, B), rel=1e-10)


def test_two_point_per_die():
    gain = np.array([0.97, 1.0, 1.03])
    a, b = trim.two_point(gain * code(10.0), gain * code(60.0))
    readings = trim.temperature(gain[:, None] * code(SWEEP), a[:, None], b[:, None])
    assert np.max(np.abs(readings - SWEEP)) < 1e-9


def test_one_point_absorbs_a_gain():
    a, b = trim.one_point(1.04 * code(30.0), A, B)
    assert (a, b) == pytest.approx((A / 1.04, B / 1.04), rel=1e-12)
    assert np.max(np.abs(trim.temperature(1.04 * code(SWEEP), a, b) - SWEEP)) < 1e-9


def test_cli_reads_back_the_curve():
    low, high = code([10.0, 60.0])
    codes = code([0.0, 27.0, 70.0])
    result = run("--point", f"10:{text(low)}", "--point", f"60:{text(high)}", *map(text, codes))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0.000", "27.000", "70.000"]

    result = run("--point", f"30:{text(1.04 * code(30.0))}", "--nominal", text(A), text(B), text(1.04 * code(45.5)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["45.500"]


# failures

@pytest.mark.parametrize("temperatures, codes, message", [
    ([10.0], [300.0], "two or more"),
    ([10.0, 10.0], [300.0, 340.0], "two readings at 10"),
    ([10.0, 60.0], [300.0, 0.0], "not a positive"),
    ([10.0, 60.0], [300.0, np.nan], "not a positive"),
])
def test_fit_rejects(temperatures, codes, message):
    with pytest.raises(ValueError, match=message):
        trim.fit(temperatures, codes)


@pytest.mark.parametrize("value, b", [(0.0, B), (-5.0, B), (1000.0, 1e-3)])
def test_temperature_rejects_a_code_without_one(value, b):
    with pytest.raises(ValueError, match="no temperature"):
        trim.temperature([300.0, value], A, b)
    assert np.isnan(trim.temperature(value, A, b, strict=False))


@pytest.mark.parametrize("arguments, message", [
    (["--point", "10:", "--point", "60:360", "300"], "no code reading"),
    (["--point", "10:300", "--point", "60:360"], "CODE"),
    (["--point", "30:320", "300"], "nominal"),
    (["--point", "10:abc", "--point", "60:360", "300"], "'abc' is not a number"),
    (["--point", "x:5", "--point", "60:360", "300"], "'x' is not a number"),
    (["--point", "10:300", "--point", "60:360", "12q"], "'12q' is not a number"),
    (["--point", "10:300", "--point", "10:360", "300"], "two readings at 10"),
    (["--point", "10:300", "--point", "60:360", "0"], "no temperature"),
])
def test_cli_rejects(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
