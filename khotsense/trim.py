import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MONITOR_TABLE = ROOT / "tables" / "monitor_trim.csv"

KELVIN = 273.15
TRIM_LOW = 10.0
TRIM_HIGH = 60.0
TRIM_ONE = 30.0

# b/a against the monitor count; see ratio_fit
RATIO_DEGREE = 1

# monitor counts accepted beyond the table's span, as a share of the end counts, because a die's own
# mismatch moves its count past the corners that bound the lot: 6% holds 3 sigma of it (1.83 to 1.90%
# sigma in the model bench)
MONITOR_MARGIN = 0.06

POINT_HEADER = ["point", "monitor", "a", "b"]
CURVATURE_HEADER = ["temperature", "curvature"]

# the curvature is the tt curve's departure from its own 10/60 line, so it vanishes at both trim points
CURVATURE_AT_TRIM = 1e-3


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


def write_curve(path, temperatures_c, codes, note, digits=6):
    """A stored curve: the note as a comment line, then temperature and code."""
    rows = [f"{degc:g},{code:.{digits}g}" for degc, code in zip(temperatures_c, codes)]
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


# monitor trim

class MonitorTable:
    """The process points' monitor counts and 10/60 lines, with the typical curvature in degC."""

    def __init__(self, points, monitor, a, b, curvature_temperatures, curvature):
        self.points = list(points)
        self.monitor = np.asarray(monitor, dtype=float)
        self.a = np.asarray(a, dtype=float)
        self.b = np.asarray(b, dtype=float)
        self.curvature_temperatures = np.asarray(curvature_temperatures, dtype=float)
        self.curvature = np.asarray(curvature, dtype=float)

    @property
    def ratio(self):
        return self.b / self.a

    def span(self):
        return self.monitor.min() * (1 - MONITOR_MARGIN), self.monitor.max() * (1 + MONITOR_MARGIN)


def write_monitor_table(path, table, notes):
    lines = [f"# {note}" for note in notes]
    lines.append(",".join(POINT_HEADER))
    lines += [f"{point},{count:.9g},{a:.9g},{b:.9g}"
              for point, count, a, b in zip(table.points, table.monitor, table.a, table.b)]
    lines.append(",".join(CURVATURE_HEADER))
    lines += [f"{degc:g},{value:.6g}" for degc, value in zip(table.curvature_temperatures, table.curvature)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_monitor_table(path):
    """The monitor table as write_monitor_table leaves it, checked line by line."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: the monitor table is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: the monitor table cannot be read ({error.__class__.__name__})") from None
    lines = [(number, [field.strip() for field in line.split(",")]) for number, line in enumerate(lines, 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: the monitor table is empty")
    if lines[0][1] != POINT_HEADER:
        raise ValueError(f"{path}: line {lines[0][0]} is not the header {','.join(POINT_HEADER)}")
    split = next((index for index, (_, fields) in enumerate(lines) if fields == CURVATURE_HEADER), None)
    if split is None:
        raise ValueError(f"{path}: no header {','.join(CURVATURE_HEADER)}, so no curvature")

    # process points
    points, rows = [], []
    for number, fields in lines[1:split]:
        try:
            if len(fields) != 4 or not fields[0]:
                raise ValueError
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a point, a monitor count, a and b") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds a value that is not a finite number")
        if values[0] <= 0 or values[1] <= 0:
            raise ValueError(f"{path}: line {number}: the monitor count and a must be positive")
        if fields[0] in points:
            raise ValueError(f"{path}: line {number}: point {fields[0]} is given twice")
        points.append(fields[0])
        rows.append(values)
    if len(rows) < RATIO_DEGREE + 2:
        raise ValueError(f"{path}: {len(rows)} process points, too few to fit b/a against the monitor count")
    monitor, a, b = np.array(rows).T
    if np.unique(monitor).size < RATIO_DEGREE + 1:
        raise ValueError(f"{path}: the monitor counts do not differ, so b/a cannot follow them")

    # curvature
    curvature = []
    for number, fields in lines[split + 1:]:
        try:
            if len(fields) != 2:
                raise ValueError
            curvature.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a temperature and a curvature") from None
    if len(curvature) < 2:
        raise ValueError(f"{path}: the curvature has fewer than two temperatures")
    temperatures, departure = np.array(curvature).T
    if not np.all(np.isfinite(curvature)) or np.any(np.diff(temperatures) <= 0):
        raise ValueError(f"{path}: the curvature's temperatures do not rise, or a value is not a number")
    if temperatures[0] > TRIM_LOW or temperatures[-1] < TRIM_HIGH:
        raise ValueError(f"{path}: the curvature does not cover {TRIM_LOW:g} to {TRIM_HIGH:g} degC")
    ends = np.interp([TRIM_LOW, TRIM_HIGH], temperatures, departure)
    if np.any(np.abs(ends) > CURVATURE_AT_TRIM):
        raise ValueError(f"{path}: the curvature is {ends[0]:.4g} and {ends[1]:.4g} degC at {TRIM_LOW:g} and "
                         f"{TRIM_HIGH:g} degC, not zero as a departure from the 10/60 line must be")
    return MonitorTable(points, monitor, a, b, temperatures, departure)


def ratio_fit(table):
    """Polynomial of b/a in the monitor count, highest power first.

    A line is fitted. Over the 15 process points of make characterise (2026-12-22) a quadratic lowered the
    rms of b/a about the fit by under 1%, because the scatter comes from the ss/ff, sf/fs and res and cap
    directions moving b/a by different amounts for the same change of count, not from a bend.
    """
    return np.polyfit(table.monitor, table.ratio, RATIO_DEGREE)


def ratio_at(table, count, strict=True):
    """b/a of a die with this monitor count. Outside the table's span with its margin it raises, unless
    strict is false, when the fit is extended."""
    count = np.asarray(count, dtype=float)
    bad = ~(np.isfinite(count) & (count > 0))
    if np.any(bad):
        raise ValueError(f"monitor count {count[bad].flat[0]:g} is not a positive finite number")
    low, high = table.span()
    outside = (count < low) | (count > high)
    if strict and np.any(outside):
        raise ValueError(f"monitor count {count[outside].flat[0]:g} lies outside the table's {low:.4g} to "
                         f"{high:.4g} (its points' {table.monitor.min():.4g} to {table.monitor.max():.4g} "
                         f"widened by {100 * MONITOR_MARGIN:g}%)")
    return np.polyval(ratio_fit(table), count)[()]


def curvature_at(table, temperatures_c):
    return np.interp(temperatures_c, table.curvature_temperatures, table.curvature)


def monitor_trim(code, count, table, at=TRIM_ONE, strict=True):
    """a and b of a die from its reading at at degC and its monitor count.

    The count gives b/a. The line is put through the reading where the typical curve's 10/60 line
    reads it (at plus the curvature there), so that the reading gives at again once the curvature
    is taken off.
    """
    code = positive_codes(code)
    ratio = ratio_at(table, count, strict)
    level = 1 / kelvin_of(at + curvature_at(table, at)) + ratio
    bad = ~(np.isfinite(level) & (level > 0))
    if np.any(bad):
        raise ValueError(f"b/a = {np.broadcast_to(ratio, bad.shape)[bad].flat[0]:.6g} gives no positive code at "
                         f"{at:g} degC")
    a = 1 / (code * level)
    return a[()], (ratio * a)[()]


def take_curvature_off(degc, table, iterations=50):
    """True temperature of each reading of a 10/60 line, given the typical curvature.

    The line reads T + d(T) at temperature T, so T is found from the reading by fixed-point iteration;
    d changes by far less than a degree per degree, so it converges in a few steps.
    """
    degc = np.asarray(degc, dtype=float)
    true = degc.copy()
    for _ in range(iterations):
        step = degc - curvature_at(table, true)
        if np.all(np.abs(step - true) < 1e-9):
            return step[()]
        true = step
    raise ValueError("the curvature correction does not converge: the curvature is too steep")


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


def calibrate(points, nominal, count=None, table=None):
    temperatures = [degc for degc, _ in points]
    codes = [code for _, code in points]
    if len(points) == 1:
        if count is not None:
            return monitor_trim(codes[0], count, table, at=temperatures[0])
        if nominal is None:
            raise ValueError("one --point needs the monitor count (--monitor COUNT) or the nominal curve "
                             "(--nominal A B or --curve FILE)")
        return one_point(codes[0], *nominal, at=temperatures[0])
    if nominal is not None:
        raise ValueError("--nominal and --curve go with a single --point only")
    if count is not None:
        raise ValueError("--monitor goes with a single --point only")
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
    parser.add_argument("--monitor", metavar="COUNT",
                        help="monitor count of the die, for the one-point trim with the monitor table")
    parser.add_argument("--table", metavar="FILE",
                        help="monitor table (default tables/monitor_trim.csv with --monitor); with two or more "
                             "points, its curvature is taken off the readings")
    parser.add_argument("codes", nargs="+", metavar="CODE")
    arguments = parser.parse_args(argv)

    try:
        points = [reading(text) for text in arguments.point]
        nominal = None
        if arguments.nominal is not None and arguments.curve is not None:
            raise ValueError("give the nominal curve once, as --nominal or as --curve")
        if arguments.monitor is not None and (arguments.nominal is not None or arguments.curve is not None):
            raise ValueError("--monitor uses the monitor table, not --nominal or --curve")
        if arguments.table is not None and (arguments.nominal is not None or arguments.curve is not None):
            raise ValueError("--table goes with --monitor or with two or more points, not with --nominal or --curve")
        if arguments.table is not None and arguments.monitor is None and len(points) == 1:
            raise ValueError("--table with a single --point needs the die's --monitor count")
        if arguments.monitor is not None and len(points) > 1:
            raise ValueError("--monitor goes with a single --point only")
        if arguments.nominal is not None:
            nominal = tuple(number(text, "nominal") for text in arguments.nominal)
        if arguments.curve is not None:
            nominal = fit(*read_curve(arguments.curve))
        count = None if arguments.monitor is None else number(arguments.monitor, "monitor count")
        table = None
        if arguments.table is not None or count is not None:
            table = read_monitor_table(arguments.table or MONITOR_TABLE)
        codes = [number(text, "code") for text in arguments.codes]
        a, b = calibrate(points, nominal, count, table)
        degc = temperature(codes, a, b)
        if table is not None:
            degc = take_curvature_off(degc, table)
    except ValueError as error:
        parser.error(str(error))

    for value in np.atleast_1d(degc):
        print(f"{value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
