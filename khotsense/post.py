import contextlib
import os
import pathlib
import sys

import numpy as np

from khotsense import measure

CORE_COLUMNS = ["iptat", "ictat", "ptat_loop", "ctat_loop"]

# start-up current, as a share of the PTAT loop, under which the loops count as released
RELEASED = 0.01

# mon rises with sel through the same bridge, so the end of the CTAT phase is left out of its check
MON_EDGE_S = 100e-9

# ngspice's note when Newton, gmin and source stepping have all failed and the end of a short transient
# stands in for the operating point
TRANSIENT_OP = "Transient op started"


class InputError(Exception):
    pass


@contextlib.contextmanager
def blame(name):
    try:
        yield
    except ValueError as error:
        raise InputError(f"{name}: {error}") from None


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path.name}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path.name}: cannot be read ({error.__class__.__name__})") from None


def read_table(path, columns):
    """First column and the named columns of an ngspice wrdata file with vector names."""
    lines = read_lines(path)
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise InputError(f"{path.name}: file is empty")

    # header
    header = [name.lower() for name in rows[0][1]]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise InputError(f"{path.name}: first line holds numbers, not vector names")
    for name in columns:
        if name not in header[1:]:
            raise InputError(f"{path.name}: no column {name}")

    # numbers
    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise InputError(f"{path.name}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path.name}: line {number} cannot be read as numbers") from None
        if not all(np.isfinite(values)):
            raise InputError(f"{path.name}: line {number} holds a value that is not a number")
        data.append(values)
    if len(data) < 2:
        raise InputError(f"{path.name}: fewer than two rows of data")
    table = np.array(data)
    return table[:, 0], {name: table[:, header.index(name, 1)] for name in columns}


def read_events(path, names):
    """Named values from lines of the form 'name value'."""
    lines = read_lines(path)
    events = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path.name}: line {number} is not 'name value'") from None
        if not np.isfinite(value):
            raise InputError(f"{path.name}: {fields[0]} is not a number")
        if fields[0] in events:
            raise InputError(f"{path.name}: {fields[0]} is given twice")
        events[fields[0]] = value
    for name in names:
        if name not in events:
            raise InputError(f"{path.name}: no event {name}")
    return events


def rising(path, sweep, strict):
    steps = np.diff(sweep)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise InputError(f"{path.name}: first column does not increase")


def in_order(path, events, names):
    times = [events[name] for name in names]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path.name}: events {', '.join(names)} are not in time order")


def core_temp(folder):
    path = folder / "core_temp.dat"
    temperature, data = read_table(path, CORE_COLUMNS)
    rising(path, temperature, strict=True)
    with blame(path.name):
        ptat_loop = measure.least_current(data["ptat_loop"], "ptat_loop")
        ctat_loop = measure.least_current(data["ctat_loop"], "ctat_loop")
        ratio = measure.current_ratio(data["iptat"], data["ictat"])
        residual = measure.fit_residual(temperature, ratio)
        step = measure.resolution(temperature, ratio)
    return [
        ("residual_degc", residual),
        ("resolution_degc", step),
        ("ratio_27c", measure.nearest(temperature, ratio, 27.0)),
        ("iptat_na", measure.nearest(temperature, data["iptat"], 27.0) * 1e9),
        ("ictat_na", measure.nearest(temperature, data["ictat"], 27.0) * 1e9),
        ("ptat_loop_na", ptat_loop * 1e9),
        ("ctat_loop_na", ctat_loop * 1e9),
    ]


def core_supply(folder):
    supply_path = folder / "core_supply_vdd.dat"
    vdd, supply = read_table(supply_path, CORE_COLUMNS)
    rising(supply_path, vdd, strict=True)
    heat_path = folder / "core_supply_temp.dat"
    temperature, heat = read_table(heat_path, CORE_COLUMNS)
    rising(heat_path, temperature, strict=True)

    # the temperature sweep is the corner temperature -5 to +5 degC
    if temperature[-1] - temperature[0] < 10 - 1e-3:
        raise InputError(f"{heat_path.name}: sweep spans {temperature[-1] - temperature[0]:g} degC, not 10")

    with blame(heat_path.name):
        measure.least_current(heat["ptat_loop"], "ptat_loop")
        measure.least_current(heat["ctat_loop"], "ctat_loop")
        slope = measure.ratio_slope(temperature, measure.current_ratio(heat["iptat"], heat["ictat"]))
    with blame(supply_path.name):
        ptat_loop = measure.least_current(supply["ptat_loop"], "ptat_loop")
        ctat_loop = measure.least_current(supply["ctat_loop"], "ctat_loop")
        ratio = measure.current_ratio(supply["iptat"], supply["ictat"])
        shift = measure.supply_shift(vdd, ratio, slope)
    return [
        ("shift_degc", shift),
        ("ptat_loop_na", ptat_loop * 1e9),
        ("ctat_loop_na", ctat_loop * 1e9),
    ]


def loops(folder):
    path = folder / "loops.dat"
    time, data = read_table(path, ["ptat_loop", "ctat_loop"])
    rising(path, time, strict=False)
    events_path = folder / "loops.events"
    names = ["ptat_step_s", "ctat_step_s", "end_s"]
    events = read_events(events_path, names)

    results = []
    for loop in ("ptat", "ctat"):
        step = events[f"{loop}_step_s"]
        if step >= events["end_s"]:
            raise InputError(f"{events_path.name}: {loop}_step_s is not before end_s")
        stop = min(events[name] for name in names if events[name] > step)
        with blame(path.name):
            results.append((f"{loop}_overshoot_pct", measure.overshoot(time, data[f"{loop}_loop"], step, stop)))
    return results


def startup(folder):
    path = folder / "startup.dat"
    time, data = read_table(path, ["ptat_loop", "ctat_loop", "istartup", "ianalog"])
    rising(path, time, strict=False)
    events_path = folder / "startup.events"
    names = ["ramp_start_s", "ramp_end_s", "enable_low_s", "enable_high_s", "end_s"]
    events = read_events(events_path, names)
    in_order(events_path, events, names)
    windows = ((events["ramp_start_s"], events["enable_low_s"]), (events["enable_high_s"], events["end_s"]))
    currents = {name: data[name] for name in ("ptat_loop", "ctat_loop")}

    # a loop is at its operating point once it holds still and the start-up no longer feeds it
    with blame(path.name):
        settles, shares, finals = [], [], []
        for start, stop in windows:
            final = {name: measure.final_current(time, current, start, stop, name) for name, current in currents.items()}
            released = measure.tail_mean(time, data["istartup"], start, stop, 0.05)
            shares.append(abs(released) / final["ptat_loop"] * 100)
            settles.append(max(measure.settle_time(time, currents, start, stop),
                               measure.release_time(time, data["istartup"], RELEASED * final["ptat_loop"], start, stop)))
            finals.append(final)
        powerdown = measure.tail_mean(time, data["ianalog"], events["enable_low_s"], events["enable_high_s"], 0.2)
    return [
        ("settle_us", settles[0] * 1e6),
        ("restart_us", settles[1] * 1e6),
        ("release_share_pct", max(shares)),
        ("powerdown_na", abs(powerdown) * 1e9),
        ("ptat_loop_na", finals[0]["ptat_loop"] * 1e9),
        ("ctat_loop_na", finals[0]["ctat_loop"] * 1e9),
    ]


def read_conversion(folder, stem, columns):
    path = folder / f"{stem}.dat"
    time, data = read_table(path, ["ianalog", "start", "done", "sel_in", "run_in", *columns])
    rising(path, time, strict=False)
    events_path = folder / f"{stem}.events"
    events = read_events(events_path, ["vdd", "window", "n"])
    if events["vdd"] <= 0:
        raise InputError(f"{events_path.name}: vdd is not positive")
    return path, time, data, events


def conversion_phases(time, data, vdd):
    """Conversion window, its CTAT and second phases and its mean analog current."""
    begin, end = measure.conversion_window(time, data["start"], data["done"], vdd)
    ctat_phase, second_phase = measure.count_windows(time, data["sel_in"], data["run_in"], begin, end, vdd)
    current = measure.time_mean(time, data["ianalog"], begin, end)
    return begin, end, ctat_phase, second_phase, current


def phase_current(time, data, name, phase):
    value = measure.time_mean(time, data[name], *phase)
    if value < measure.LEAST_LOOP_CURRENT:
        raise ValueError(f"{name} averages {value:.3g} A over its phase, under 1 nA")
    return value


def convert(folder):
    path, time, data, events = read_conversion(folder, "convert", ["iptat", "ictat"])

    # each current averaged over the phase in which it charges the ramp
    with blame(path.name):
        begin, end, ctat_phase, ptat_phase, current = conversion_phases(time, data, events["vdd"])
        iptat = phase_current(time, data, "iptat", ptat_phase)
        ictat = phase_current(time, data, "ictat", ctat_phase)
    error = measure.code_error(events["n"], events["window"], iptat, ictat)
    return [
        ("code_error_lsb", error),
        ("conversion_ms", (end - begin) * 1e3),
        ("analog_power_uw", abs(current) * events["vdd"] * 1e6),
        ("n", events["n"]),
        ("iptat_na", iptat * 1e9),
        ("ictat_na", ictat * 1e9),
    ]


def convert_monitor(folder):
    path, time, data, events = read_conversion(folder, "convert_monitor", ["mon_in", "ictat", "isteered", "osc_out"])

    # mon must be low through the CTAT phase and high through the monitor phase, or the second
    # phase counted IPTAT and the figure would judge a normal conversion
    with blame(path.name):
        begin, end, ctat_phase, monitor_phase, current = conversion_phases(time, data, events["vdd"])
        half = events["vdd"] / 2
        ctat_inside = (time >= ctat_phase[0]) & (time <= ctat_phase[1] - MON_EDGE_S)
        monitor_inside = (time >= monitor_phase[0]) & (time <= monitor_phase[1])
        if not np.any(ctat_inside) or not np.any(monitor_inside):
            raise ValueError("no samples of mon_in inside a phase")
        if np.max(data["mon_in"][ctat_inside]) > half:
            raise ValueError("mon_in is high in the CTAT phase")
        if np.min(data["mon_in"][monitor_inside]) < half:
            raise ValueError("mon_in is not high through the monitor phase")
        imonitor = phase_current(time, data, "isteered", monitor_phase)
        ictat = phase_current(time, data, "ictat", ctat_phase)

        # the monitor current falls along each ramp and the monitor path hangs other parasitics on the ramp
        # than the ctat path, so the count is judged against the periods of the same run; the currents are shown
        ctat_period = measure.mean_period(time, data["osc_out"], half, *ctat_phase)
        monitor_period = measure.mean_period(time, data["osc_out"], half, *monitor_phase)
    error = events["n"] - events["window"] * ctat_period / monitor_period
    return [
        ("code_error_lsb", error),
        ("conversion_ms", (end - begin) * 1e3),
        ("analog_power_uw", abs(current) * events["vdd"] * 1e6),
        ("n", events["n"]),
        ("ctat_period_us", ctat_period * 1e6),
        ("monitor_period_us", monitor_period * 1e6),
        ("current_error_lsb", measure.code_error(events["n"], events["window"], imonitor, ictat)),
        ("imonitor_na", imonitor * 1e9),
        ("ictat_na", ictat * 1e9),
    ]


def headroom(folder):
    path = folder / "run.log"
    lines = read_lines(path)
    for number, line in enumerate(lines, 1):
        if TRANSIENT_OP in line:
            raise InputError(f"{path.name}: line {number}: an operating point came from ngspice's transient "
                             "fallback, not a DC solution, so the run is void")

    # a log cut short cannot show the fallback
    if not any(line.split()[:2] == ["top_drop_pct", "="] for line in lines):
        raise InputError(f"{path.name}: no top_drop_pct, so the run did not reach its end")
    return []


BENCHES = {
    "core_temp": core_temp,
    "core_supply": core_supply,
    "loops": loops,
    "startup": startup,
    "convert": convert,
    "convert_monitor": convert_monitor,
    "headroom": headroom,
}


def figures(bench, folder):
    """Figures of one bench as (name, value) pairs, all finite."""
    with np.errstate(all="ignore"):
        values = BENCHES[bench](pathlib.Path(folder))
    for name, value in values:
        if not np.isfinite(value):
            raise InputError(f"{bench}: figure {name} is not a number")
    return values


def show(value):
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m khotsense.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0], folder)
    except InputError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
