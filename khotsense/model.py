import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import integrate

from khotsense import measure, post, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TYPICAL_CURVE = ROOT / "tables" / "typical_curve.csv"
CURVE_NAME = "typical_curve.csv"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CLOCK = 1e-6
WINDOW = 256
AGREEMENT_WINDOW = 32
CLOCKS_FULL = 4095
COUNT_FULL = 1023
DIES = 1000
DIE_SEED = 1
AGREEMENT_DRAWS = 4096
SAMPLE_SEEDS = range(1, 31)
READ_TEMPERATURES = np.arange(0.0, 70.5, 1.0)
OSCILLATOR_TEMPERATURES = (0.0, 35.0, 70.0)
FIRST, LAST = 0.0, 70.0

# ramp capacitance used only to place the phase switch of the oscillator deck, kept above the drawn value
CAPACITANCE_BOUND = 2.5e-12

# flicker noise below this frequency is left out of the jitter estimate
NOISE_FLOOR_HZ = 1.0

CORE_COLUMNS = ["iptat", "ictat", "ithreshold", "ibias", "ptat_loop", "ctat_loop", "vthreshold"]
OSCILLATOR_EVENTS = ["period_ctat", "period_ptat", "trip_ctat", "trip_ptat", "dead_ctat", "dead_ptat",
                     "kick_ctat", "kick_ptat", "vh", "ptat_loop", "ctat_loop"]


class SimulationError(Exception):
    pass


class Simulator:
    """ngspice decks of benches/model run on the corner's header and the cells' netlist."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).resolve()
        for pattern, what in ((r"^\.param MC_MM_SWITCH=0\s*$", "mismatch switch"),
                              (r"^\.option seed=\S*\s*$", "seed"), (r"^\.temp \S+\s*$", "temperature")):
            if len(re.findall(pattern, self.header, flags=re.M)) != 1:
                raise SimulationError(f"the corner header has no single {what} line")

    def header_for(self, seed, temperature):
        text = self.header
        if seed is not None:
            text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
            text = re.sub(r"^\.option seed=\S*\s*$", f".option seed={seed}", text, flags=re.M)
        if temperature is not None:
            text = re.sub(r"^\.temp \S+\s*$", f".temp {temperature:g}", text, flags=re.M)
        return text

    def run(self, name, deck, parameters=None, seed=None, temperature=None, cells=(), body=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(self.header_for(seed, temperature))
        if body is None:
            body = (DECKS / deck).read_text().split("\n", 1)[1]
        lines = [f"* {name}", ".include header.spice", f".include {self.netlist}"]
        lines += [f".include {path}" for path in cells]
        if parameters:
            lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
        (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise SimulationError(f"{name}: ngspice exited with {status}, see {folder / 'run.log'}")
        errors = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
                  if line.lstrip().lower().startswith("error")]
        if errors:
            raise SimulationError(f"{name}: {errors[0].strip()} (see {folder / 'run.log'})")
        return folder


def read(folder, reader, *arguments):
    try:
        return reader(*arguments)
    except post.InputError as error:
        raise SimulationError(f"{folder.name}: {error}") from None


# blocks at the corner

def core_sweep(simulator, name, seed=None):
    folder = simulator.run(name, "core.sp", seed=seed)
    temperature, columns = read(folder, post.read_table, folder / "core.dat", CORE_COLUMNS)
    if np.any(np.diff(temperature) <= 0) or temperature[0] > FIRST or temperature[-1] < LAST:
        raise SimulationError(f"{name}: the sweep does not rise over {FIRST:g} to {LAST:g} degC")
    for loop in ("ptat_loop", "ctat_loop", "iptat", "ictat", "ithreshold"):
        running(name, columns[loop], loop)
    return temperature, columns


def running(name, values, loop):
    try:
        measure.least_current(values, loop)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def oscillator(simulator, core, temperature):
    sweep, columns = core
    current = {name: float(np.interp(temperature, sweep, columns[name]))
               for name in ("iptat", "ictat", "ithreshold", "ibias")}
    vh = float(np.interp(temperature, sweep, columns["vthreshold"]))

    # six periods of each phase, from an upper bound of the period
    ctat_bound = CAPACITANCE_BOUND * vh / current["ictat"]
    ptat_bound = CAPACITANCE_BOUND * vh / current["iptat"]
    t_switch = 2e-6 + 6.5 * ctat_bound
    t_stop = t_switch + 4e-6 + 6.5 * ptat_bound
    parameters = {"t_switch": t_switch, "t_stop": t_stop}
    cells = [os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)]
    folder = simulator.run(f"oscillator_{temperature:g}c", "oscillator.sp", parameters, temperature=temperature,
                           cells=cells)
    events = read(folder, post.read_events, folder / "oscillator.out", OSCILLATOR_EVENTS)
    for name in ("period_ctat", "period_ptat", "dead_ctat", "dead_ptat", "vh"):
        if not events[name] > 0:
            raise SimulationError(f"{folder.name}: {name} is {events[name]:g}, not positive")
    for name in ("ptat_loop", "ctat_loop"):
        running(folder.name, events[name], name)
    for phase in ("ctat", "ptat"):
        if not events[f"dead_{phase}"] < events[f"period_{phase}"] / 2:
            raise SimulationError(f"{folder.name}: the {phase} dead time is not under half its period")
    events.update(current)
    return events


def noise(simulator, core, temperature):
    sweep, columns = core
    value = {name: float(np.interp(temperature, sweep, columns[name]))
             for name in ("iptat", "ictat", "ibias", "vthreshold")}
    spectra = {}
    parameters = {"cur_ptat": value["iptat"], "cur_ctat": value["ictat"], "v_mid": value["vthreshold"] / 2}
    folder = simulator.run("noise", "noise.sp", parameters, temperature=temperature)
    for name in ("ptat", "ctat"):
        spectra[name] = spectrum(folder, f"noise_{name}.dat", f"{name}_density")
    parameters = {"cur_bias": value["ibias"], "v_threshold": value["vthreshold"]}
    folder = simulator.run("comparator", "comparator.sp", parameters, temperature=temperature)
    read(folder, post.read_events, folder / "comparator.out", ["trip"])
    spectra["comp"] = spectrum(folder, "noise_comp.dat", "input_density")
    return spectra


def spectrum(folder, name, column):
    frequency, columns = read(folder, post.read_table, folder / name, [column])
    if np.any(np.diff(frequency) <= 0) or np.any(columns[column] < 0):
        raise SimulationError(f"{folder.name}: {name} is not a rising spectrum")
    return frequency, columns[column]


# oscillator and jitter

class Oscillator:
    """Periods T = q I_th / I + t_dead of each phase, q and t_dead taken from the oscillator deck.

    q is the ramp time scaled by the current ratio, so it holds the ramp capacitance, the threshold
    resistor and the comparator's trip point (its offset, hysteresis and slope lag) of that phase.
    """

    def __init__(self, runs):
        self.temperature = np.array(sorted(runs))
        self.q = {}
        self.dead = {}
        self.trip = {}
        for phase in ("ctat", "ptat"):
            self.q[phase] = np.array([(runs[t][f"period_{phase}"] - runs[t][f"dead_{phase}"])
                                      * runs[t][f"i{phase}"] / runs[t]["ithreshold"] for t in self.temperature])
            self.dead[phase] = np.array([runs[t][f"dead_{phase}"] for t in self.temperature])
            self.trip[phase] = np.array([runs[t][f"trip_{phase}"] for t in self.temperature])

    def at(self, table, temperature):
        if len(self.temperature) == 1:
            return np.full_like(np.asarray(temperature, dtype=float), table[0])
        return np.interp(temperature, self.temperature, table)

    def periods(self, temperature, iptat, ictat, ithreshold):
        ctat = self.at(self.q["ctat"], temperature) * ithreshold / ictat + self.at(self.dead["ctat"], temperature)
        ptat = self.at(self.q["ptat"], temperature) * ithreshold / iptat + self.at(self.dead["ptat"], temperature)
        return ctat, ptat


def window_noise(frequency, density, duration, low=NOISE_FLOOR_HZ):
    """rms of the mean over duration of a signal with this one-sided amplitude density."""
    keep = frequency >= low
    frequency, density = frequency[keep], density[keep]
    if frequency.size < 2:
        raise ValueError("noise spectrum has fewer than two points above its floor")
    weight = np.sinc(frequency * duration) ** 2
    return float(np.sqrt(integrate.trapezoid(density ** 2 * weight, frequency)))


def band_noise(frequency, density, low, high):
    """rms of a one-sided amplitude density over low to high."""
    if not high > low:
        raise ValueError(f"empty noise band {low:g} to {high:g} Hz")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"noise spectrum has fewer than two points in {low:g} to {high:g} Hz")
    return float(np.sqrt(integrate.trapezoid(density[keep] ** 2, frequency[keep])))


def relative_jitter(spectra, phase, current, period, dead, vh, periods):
    """Relative rms error of a window of this many periods, an estimate from .noise.

    The current noise is averaged over the window. The comparator's input noise, taken over the band
    from the period's frequency to half the inverse of the reset time, which stands for the comparator's
    response, moves each trip by v/slope, and a relaxation oscillator starts each period afresh, so
    these errors add over the periods of the window.
    """
    frequency, density = spectra[phase]
    current_part = window_noise(frequency, density, periods * period) / current
    comp_frequency, comp_density = spectra["comp"]
    crossing = band_noise(comp_frequency, comp_density, 1 / period, 1 / (2 * dead)) / vh
    return float(np.hypot(current_part, crossing / np.sqrt(periods)))


# conversion through the control's sequence

def convert(ctat_period, ptat_period, window, rng, shape=None, ctat_error=0.0, ptat_error=0.0):
    """Codes N and clock counts M of conversions, periods in seconds.

    The first edge of each phase reaches the control at a uniform phase within its clock. M counts
    the clocks until the window-th CTAT edge is seen, and N the PTAT edges seen within the next M
    clocks, as the control does. A saturated count gives N = 0.
    """
    ctat = np.asarray(ctat_period, dtype=float) / CLOCK
    ptat = np.asarray(ptat_period, dtype=float) / CLOCK
    if shape is None:
        shape = np.broadcast(ctat, ptat).shape
    if np.any(ptat < 1.5) or np.any(ctat < 1.5):
        raise ValueError("a period is shorter than 1.5 clocks, which the synchroniser cannot follow")
    ctat_phase = rng.random(shape)
    ptat_phase = rng.random(shape)
    ctat = ctat * (1 + ctat_error * rng.standard_normal(shape)) if np.any(ctat_error) else ctat
    ptat = ptat * (1 + ptat_error * rng.standard_normal(shape)) if np.any(ptat_error) else ptat
    clocks = np.ceil(window * ctat - ctat_phase)
    codes = np.floor((clocks + ptat_phase) / ptat)
    codes = np.where((clocks > CLOCKS_FULL) | (codes > COUNT_FULL), 0, codes)
    return np.broadcast_to(codes, shape), np.broadcast_to(clocks, shape)


def error_band(temperatures, errors):
    """Largest |mean| + 3 sigma over temperature of errors[die, temperature], with where it falls."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != len(temperatures) or errors.shape[0] < 2:
        raise ValueError("errors must hold two or more dies at each temperature")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not a number")
    band = np.abs(errors.mean(axis=0)) + 3 * errors.std(axis=0, ddof=1)
    worst = int(np.argmax(band))
    return float(band[worst]), float(temperatures[worst])


# dies

def slope_axis(temperature):
    """Temperature axis of the mismatch slope, -1 at 0 degC and +1 at 70 degC."""
    return (np.asarray(temperature, dtype=float) - 35.0) / 35.0


def mismatch_fit(sweep, nominal_ratio, sample_ratios):
    """Gain and temperature slope of ln(ratio / nominal) in each sample, and the worst departure from them."""
    x = slope_axis(sweep)
    basis = np.stack([np.ones_like(x), x], axis=1)
    logs = np.log(np.asarray(sample_ratios) / nominal_ratio)
    coefficients, *_ = np.linalg.lstsq(basis, logs.T, rcond=None)
    departure = np.max(np.abs(logs - (basis @ coefficients).T))
    return coefficients.T, float(departure)


def draw_dies(coefficients, rng, count=DIES):
    mean = coefficients.mean(axis=0)
    covariance = np.cov(coefficients, rowvar=False)
    return rng.multivariate_normal(mean, covariance, size=count)


class Model:
    def __init__(self, sweep, columns, oscillator_model):
        self.sweep = sweep
        self.columns = columns
        self.oscillator = oscillator_model

    def currents(self, temperature):
        return [np.interp(temperature, self.sweep, self.columns[name]) for name in ("iptat", "ictat", "ithreshold")]

    def periods(self, temperature, ratio_scale=1.0):
        iptat, ictat, ithreshold = self.currents(temperature)
        return self.oscillator.periods(temperature, iptat * ratio_scale, ictat, ithreshold)


def nominal_curve(model):
    """Mean code of the nominal die at each reading temperature, over clock phases, from a seed of its own."""
    ctat, ptat = model.periods(READ_TEMPERATURES)
    codes, _ = convert(ctat, ptat, WINDOW, np.random.default_rng(DIE_SEED),
                       shape=(AGREEMENT_DRAWS, READ_TEMPERATURES.size))
    if np.any(codes == 0):
        raise SimulationError("a nominal conversion saturated its counter")
    return codes.mean(axis=0)


def stored_curve(path=TYPICAL_CURVE):
    """a and b of the one typical curve that the one-point trim of every die uses."""
    try:
        temperatures, codes = trim.read_curve(path)
        if temperatures[0] > FIRST or temperatures[-1] < LAST:
            raise ValueError(f"{path}: the stored curve does not cover {FIRST:g} to {LAST:g} degC")
        return trim.fit(temperatures, codes)
    except ValueError as error:
        raise SimulationError(str(error)) from None


def nominal_model(simulator):
    sweep, columns = core_sweep(simulator, "core")
    runs = {t: oscillator(simulator, (sweep, columns), t) for t in OSCILLATOR_TEMPERATURES}
    return Model(sweep, columns, Oscillator(runs))


def curve(simulator, note):
    """Writes the nominal curve of this corner in the stored curve's form."""
    codes = nominal_curve(nominal_model(simulator))
    trim.write_curve(simulator.folder / CURVE_NAME, READ_TEMPERATURES, codes, note)
    return {f"code_{t:g}c": float(codes[READ_TEMPERATURES == t][0]) for t in (FIRST, 27.0, LAST)}


def one_point_errors(codes, trim_one, a, b):
    """Error in degC of each die's readings after the one-point trim on the curve (a, b)."""
    a1, b1 = trim.one_point(trim_one, a, b)
    return trim.temperature(codes, a1[:, None], b1[:, None]) - READ_TEMPERATURES


def bench(simulator, seeds=SAMPLE_SEEDS, dies=DIES, corner_temperature=27.0, curve_path=TYPICAL_CURVE):
    typical_a, typical_b = stored_curve(curve_path)
    sweep, columns = core_sweep(simulator, "core")
    nominal_ratio = columns["iptat"] / columns["ictat"]

    # mismatch of the ratio from the simulated samples
    sample_ratios = []
    for seed in seeds:
        sample_sweep, sample = core_sweep(simulator, f"core_sample_{seed}", seed=seed)
        if sample_sweep.shape != sweep.shape or np.any(np.abs(sample_sweep - sweep) > 1e-6):
            raise SimulationError(f"core_sample_{seed}: its temperatures differ from the nominal sweep")
        sample_ratios.append(sample["iptat"] / sample["ictat"])
    sample_ratios = np.array(sample_ratios)
    coefficients, departure = mismatch_fit(sweep, nominal_ratio, sample_ratios)
    at_27 = np.array([np.interp(27.0, sweep, ratio) for ratio in sample_ratios])

    # oscillator over temperature, noise at the corner's temperature
    runs = {t: oscillator(simulator, (sweep, columns), t) for t in OSCILLATOR_TEMPERATURES}
    oscillator_model = Oscillator(runs)
    model = Model(sweep, columns, oscillator_model)
    spectra = noise(simulator, (sweep, columns), corner_temperature)

    ctat_period, ptat_period = model.periods(corner_temperature)
    iptat, ictat, _ = model.currents(corner_temperature)
    vh = np.interp(corner_temperature, sweep, columns["vthreshold"])
    ratio = float(ctat_period / ptat_period)
    ctat_jitter = relative_jitter(spectra, "ctat", ictat, ctat_period,
                                  oscillator_model.at(oscillator_model.dead["ctat"], corner_temperature), vh, WINDOW)
    ptat_jitter = relative_jitter(spectra, "ptat", iptat, ptat_period,
                                  oscillator_model.at(oscillator_model.dead["ptat"], corner_temperature), vh,
                                  WINDOW * ratio)

    # dies and their conversions
    rng = np.random.default_rng(DIE_SEED)
    die = draw_dies(coefficients, rng, dies)
    scale = np.exp(die[:, :1] + die[:, 1:] * slope_axis(READ_TEMPERATURES))
    ctat, ptat = model.periods(READ_TEMPERATURES, scale)

    ctat = np.broadcast_to(ctat, scale.shape)

    def read_codes(column=slice(None)):
        codes, _ = convert(ctat[:, column], ptat[:, column], WINDOW, rng, ctat_error=ctat_jitter,
                           ptat_error=ptat_jitter)
        if np.any(codes == 0):
            raise SimulationError("a modelled conversion saturated its counter")
        return codes

    # one conversion for each reading, and one for each trim reading
    column = {t: int(np.flatnonzero(READ_TEMPERATURES == t)[0]) for t in (trim.TRIM_LOW, trim.TRIM_HIGH, trim.TRIM_ONE)}
    codes = read_codes()
    trim_low = read_codes(column[trim.TRIM_LOW])
    trim_high = read_codes(column[trim.TRIM_HIGH])
    trim_one = read_codes(column[trim.TRIM_ONE])

    # two-point trim
    a, b = trim.two_point(trim_low, trim_high)
    two_point_errors = trim.temperature(codes, a[:, None], b[:, None]) - READ_TEMPERATURES

    # one-point trim on the stored typical curve, as production stores one for every die,
    # and on this corner's own nominal curve, which a test of the die cannot know
    nominal_codes = nominal_curve(model)
    nominal_a, nominal_b = trim.fit(READ_TEMPERATURES, nominal_codes)
    typical_errors = one_point_errors(codes, trim_one, typical_a, typical_b)
    own_errors = one_point_errors(codes, trim_one, nominal_a, nominal_b)
    untrimmed_errors = trim.temperature(codes, typical_a, typical_b) - READ_TEMPERATURES
    at_one = np.interp(trim.TRIM_ONE, READ_TEMPERATURES, nominal_codes)
    nominal_errors = one_point_errors(nominal_codes[None, :], np.array([at_one]), typical_a, typical_b)

    figures = {}
    figures["trim2_error_degc"], figures["trim2_worst_at_degc"] = error_band(READ_TEMPERATURES, two_point_errors)
    figures["trim1_error_degc"], figures["trim1_worst_at_degc"] = error_band(READ_TEMPERATURES, typical_errors)
    figures["trim1_nominal_die_degc"] = float(np.max(np.abs(nominal_errors)))
    figures["trim1_own_curve_error_degc"], _ = error_band(READ_TEMPERATURES, own_errors)
    figures["untrimmed_error_degc"], _ = error_band(READ_TEMPERATURES, untrimmed_errors)
    figures["trim2_largest_die_degc"] = float(np.max(np.abs(two_point_errors)))
    figures["ratio_spread_pct"] = float(100 * np.std(at_27, ddof=1) / np.mean(at_27))
    figures["mismatch_departure_pct"] = 100 * departure
    figures["dead_ctat_ns"] = float(1e9 * oscillator_model.at(oscillator_model.dead["ctat"], corner_temperature))
    figures["dead_ptat_ns"] = float(1e9 * oscillator_model.at(oscillator_model.dead["ptat"], corner_temperature))
    figures["trip_ctat_mv"] = float(1e3 * oscillator_model.at(oscillator_model.trip["ctat"], corner_temperature))
    figures["trip_ptat_mv"] = float(1e3 * oscillator_model.at(oscillator_model.trip["ptat"], corner_temperature))
    figures["jitter_ctat_ppm"] = 1e6 * ctat_jitter
    figures["jitter_ptat_ppm"] = 1e6 * ptat_jitter
    figures["code_27c"] = float(np.interp(27.0, READ_TEMPERATURES, nominal_codes))

    table = np.column_stack([READ_TEMPERATURES, nominal_codes,
                             two_point_errors.mean(axis=0), two_point_errors.std(axis=0, ddof=1),
                             typical_errors.mean(axis=0), typical_errors.std(axis=0, ddof=1),
                             own_errors.mean(axis=0), own_errors.std(axis=0, ddof=1),
                             untrimmed_errors.mean(axis=0), untrimmed_errors.std(axis=0, ddof=1)])
    np.savetxt(simulator.folder / "model.csv", table, delimiter=",", fmt="%.6g",
               header="temperature,code_mean,trim2_mean,trim2_sigma,trim1_mean,trim1_sigma,"
                      "trim1_own_mean,trim1_own_sigma,untrimmed_mean,untrimmed_sigma",
               comments="")
    return figures


def transistor_conversion(simulator):
    """Code of one whole-circuit conversion, as the convert bench runs it, on the same cells."""
    body = []
    for line in (ROOT / "benches" / "convert.sp").read_text().splitlines()[1:]:
        if line.lower().startswith(".include"):
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = [os.path.join(pdk, STDCELLS), ROOT / "circuits" / "khot_top.spice"]
    folder = simulator.run("convert", None, cells=cells, body="\n".join(body) + "\n")
    values = dict(read(folder, post.figures, "convert", folder))
    return values["n"]


def agreement(simulator, temperature):
    sweep, columns = core_sweep(simulator, "core")
    runs = {temperature: oscillator(simulator, (sweep, columns), temperature)}
    model = Model(sweep, columns, Oscillator(runs))
    ctat, ptat = model.periods(np.array([temperature]))
    codes, _ = convert(ctat, ptat, AGREEMENT_WINDOW, np.random.default_rng(DIE_SEED), shape=(AGREEMENT_DRAWS, 1))
    model_code = float(codes.mean())
    transistor_code = transistor_conversion(simulator)
    return {"code_error_lsb": model_code - transistor_code, "model_code": model_code,
            "transistor_code": transistor_code}


def show(value):
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m khotsense.model")
    parser.add_argument("mode", choices=["bench", "agreement", "curve"])
    options = parser.parse_args(arguments)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    if missing := [name for name in names if not os.environ.get(name)]:
        print(f"{', '.join(missing)} not set: the model runs as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            if options.mode == "bench":
                figures = bench(simulator, corner_temperature=temperature)
            elif options.mode == "curve":
                corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
                note = (f"generated by `make typical-curve` from the curve bench of signoff/khotsense.toml at {corner}: "
                        "mean code of the nominal die, 256-period window")
                figures = curve(simulator, note)
            else:
                figures = agreement(simulator, temperature)
    except (SimulationError, ValueError, FloatingPointError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: figure {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
