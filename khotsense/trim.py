import argparse
import math
import pathlib
import sys

import numpy as np

KELVIN = 273.15
TRIM_LOW = 10.0
TRIM_HIGH = 60.0
TRIM_ONE = 30.0


def positive_codes(codes):
    codes = np.asarray(codes, dtype=float)
    bad = ~(np.isfinite(codes) & (codes > 0))
    if np.any(bad):
        raise ValueError(f"code {codes[bad].flat[0]:g} is not a positive finite number")
    return codes


def kelvin_of(temperatures_c):
    temperatures = np.asarray(temperatures_c, dtype=float)
    bad = ~(np.isfinite(temperatures) & (temperatures > -KELVIN))
    if np.any(bad):
        raise ValueError(f"trim temperature {temperatures[bad].flat[0]:g} degC is not above absolute zero")
    return temperatures + KELVIN


def fit(temperatures_c, codes):
    """a and b of 1/N = a/T + b (T in kelvin) through the readings, least squares in 1/N against 1/T.

    codes holds one reading per temperature along its first axis, and any further axes (dies) are fitted apart.
    """
    temperatures = np.asarray(temperatures_c, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temperatures.ndim != 1 or temperatures.size < 2:
        raise ValueError(f"a fit needs readings at two or more temperatures, got {temperatures.size}")
    if codes.shape[:1] != temperatures.shape:
        raise ValueError(f"{temperatures.size} trim temperatures but {codes.shape[0] if codes.ndim else 0} codes")
    kelvin = kelvin_of(temperatures)
    values, counts = np.unique(temperatures, return_counts=True)
    if np.any(counts > 1):
        raise ValueError(f"two readings at {values[counts > 1][0]:g} degC, so no slope to fit")
    codes = positive_codes(codes)

    # centred sums, exact for two points
    inverse_kelvin = (1 / kelvin).reshape((-1,) + (1,) * (codes.ndim - 1))
    inverse_code = 1 / codes
    x = inverse_kelvin - inverse_kelvin.mean(axis=0)
    y = inverse_code - inverse_code.mean(axis=0)
    a = np.sum(x * y, axis=0) / np.sum(x * x, axis=0)
    b = inverse_code.mean(axis=0) - a * inverse_kelvin.mean(axis=0)
    if np.any(a == 0):
        raise ValueError(f"code does not change from {values[0]:g} to {values[-1]:g} degC, so no fit")
    return a[()], b[()]


def two_point(code_low, code_high, low=TRIM_LOW, high=TRIM_HIGH):
    code_low, code_high = np.broadcast_arrays(np.asarray(code_low, dtype=float), np.asarray(code_high, dtype=float))
    return fit([low, high], np.stack([code_low, code_high]))


def one_point(code, nominal_a, nominal_b, at=TRIM_ONE):
    """Nominal a and b scaled by the one factor that puts the curve through the reading at at degC."""
    code = positive_codes(code)
    nominal_a = np.asarray(nominal_a, dtype=float)
    nominal_b = np.asarray(nominal_b, dtype=float)
    level = nominal_a / kelvin_of(at) + nominal_b
    bad = ~(np.isfinite(level) & (level > 0))
    if np.any(bad):
        raise ValueError(f"nominal curve gives no positive code at {at:g} degC (1/N = {level[bad].flat[0]:g})")
    scale = 1 / (code * level)
    return (nominal_a * scale)[()], (nominal_b * scale)[()]


def write_curve(path, temperatures_c, codes, note):
    """A stored curve: the note as a comment line, then temperature and code."""
    rows = [f"{degc:g},{code:.6g}" for degc, code in zip(temperatures_c, codes)]
    pathlib.Path(path).write_text("\n".join([f"# {note}", "temperature,code", *rows]) + "\n")


def read_curve(path):
    """Temperatures in degC and codes of a stored curve, as write_curve leaves it."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: the stored curve is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: the stored curve cannot be read ({error.__class__.__name__})") from None
    lines = [(number, line.strip()) for number, line in enumerate(lines, 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: the stored curve is empty")
    if [field.strip() for field in lines[0][1].split(",")] != ["temperature", "code"]:
        raise ValueError(f"{path}: line {lines[0][0]} is not the header temperature,code")

    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a temperature and a code") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: the stored curve has fewer than two readings")
    temperatures, codes = np.array(rows).T
    if not np.all(np.isfinite(temperatures)) or np.any(np.diff(temperatures) <= 0):
        raise ValueError(f"{path}: the temperatures of the stored curve do not rise")
    try:
        positive_codes(codes)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return temperatures, codes


def temperature(codes, a, b, strict=True):
    """Temperature in degC of each code on the curve (a, b).

    A code that gives no positive kelvin value raises, or reads nan when strict is false.
    """
    codes = np.asarray(codes, dtype=float)
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        kelvin = a / (1 / codes - b)
    good = np.isfinite(codes) & (codes > 0) & np.isfinite(kelvin) & (kelvin > 0)
    if not np.all(good):
        if strict:
            index = np.argmin(good)
            code = np.broadcast_to(codes, good.shape).flat[index]
            if not (np.isfinite(code) and code > 0):
                raise ValueError(f"code {code:g} gives no temperature: it is not a positive finite number")
            here_a = np.broadcast_to(a, good.shape).flat[index]
            here_b = np.broadcast_to(b, good.shape).flat[index]
            raise ValueError(f"code {code:g} gives no temperature on a = {here_a:.6g}, b = {here_b:.6g}: "
                             f"a/(1/N - b) = {kelvin.flat[index]:.4g} K is not a positive kelvin value")
        kelvin = np.where(good, kelvin, np.nan)
    return (kelvin - KELVIN)[()]


# command line

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} '{text}' is not a finite number")
    return value


def reading(text):
    degc, colon, code = text.partition(":")
    if not colon:
        raise ValueError(f"--point '{text}' is not of the form TEMP:CODE")
    if not degc.strip():
        raise ValueError(f"--point '{text}' has no temperature")
    if not code.strip():
        raise ValueError(f"--point '{text}' has no code reading")
    return number(degc, "trim temperature"), number(code, "trim code")


def calibrate(points, nominal):
    temperatures = [degc for degc, _ in points]
    codes = [code for _, code in points]
    if len(points) == 1:
        if nominal is None:
            raise ValueError("one --point needs the nominal curve (--nominal A B or --curve FILE) for the one-point trim")
        return one_point(codes[0], *nominal, at=temperatures[0])
    if nominal is not None:
        raise ValueError("--nominal and --curve go with a single --point only")
    return fit(temperatures, codes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m khotsense.trim",
        description="Trim 1/N = a/T + b from the readings and print the temperature in degC of each code.")
    parser.add_argument("--point", action="append", required=True, metavar="TEMP:CODE",
                        help="trim reading, code CODE at TEMP degC (two or more for the fit, one with --nominal)")
    parser.add_argument("--nominal", nargs=2, metavar=("A", "B"),
                        help="nominal a and b in code units, for the one-point trim")
    parser.add_argument("--curve", metavar="FILE",
                        help="stored nominal curve (tables/typical_curve.csv), for the one-point trim")
    parser.add_argument("codes", nargs="+", metavar="CODE")
    arguments = parser.parse_args(argv)

    try:
        points = [reading(text) for text in arguments.point]
        nominal = None
        if arguments.nominal is not None and arguments.curve is not None:
            raise ValueError("give the nominal curve once, as --nominal or as --curve")
        if arguments.nominal is not None:
            nominal = tuple(number(text, "nominal") for text in arguments.nominal)
        if arguments.curve is not None:
            nominal = fit(*read_curve(arguments.curve))
        codes = [number(text, "code") for text in arguments.codes]
        a, b = calibrate(points, nominal)
        degc = temperature(codes, a, b)
    except ValueError as error:
        parser.error(str(error))

    for value in np.atleast_1d(degc):
        print(f"{value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
