import argparse
import concurrent.futures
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
PROCESS_CURVES = ROOT / "tables" / "process_curves.csv"
CURVE_NAME = "typical_curve.csv"
POINT_CURVE_NAME = "point_curve.csv"
POINT_MONITOR_NAME = "point_monitor.out"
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
OSCILLATOR_TEMPERATURES = (0.0, 10.0, 20.0, 35.0, 50.0, 60.0, 70.0)
MONITOR_TEMPERATURE = trim.TRIM_ONE
FIRST, LAST = 0.0, 70.0

# mismatch of the comparator and timing block: each die takes one of these seeds' oscillators,
# picked with its own numpy seed, and the conversions draw their clock phases and jitter from another
OSCILLATOR_SEEDS = range(101, 121)
OSCILLATOR_DRAW_SEED = 3
CONVERSION_SEED = 4

# ngspice runs at once within one corner's model, each on one thread
PROCESSES = 3

# process of the lot: alpha runs from ss (-1) through tt to ff (+1), beta from fs (-1) to sf (+1) and gamma
# from res and cap low (-1) to high (+1). Each is normal with the kit's corners at 3 sigma and is drawn again
# beyond them, because the corners bound what the kit lets a lot do.
PROCESS_SEED = 2
PROCESS_SIGMA = 1 / 3
TRANSISTOR_AXES = {"tt": (0, 0), "ff": (1, 0), "ss": (-1, 0), "sf": (0, 1), "fs": (0, -1)}
PASSIVE_AXIS = {"low": -1, "typical": 0, "high": 1}

# ramp capacitance used only to place the phase switch of the oscillator deck, kept above the drawn value
CAPACITANCE_BOUND = 2.5e-12

# the ideal-source deck has no core to settle, and three bound periods hold the four periods that it
# measures while the ramp stays under three quarters of the bound
SOURCE_SETTLE = 1e-6
SOURCE_PERIODS = 3.0

# a seed whose two phases part from the nominal's by more than this has most likely lost a pulse to a long
# time step, which the model would otherwise take for mismatch
PHASE_DEPARTURE_LIMIT = 0.05

# flicker noise below this frequency is left out of the jitter estimate
NOISE_FLOOR_HZ = 1.0

CORE_COLUMNS = ["iptat", "ictat", "imonitor", "ithreshold", "ibias", "ptat_loop", "ctat_loop", "vthreshold"]
OSCILLATOR_EVENTS = ["period_ctat", "period_ptat", "trip_ctat", "trip_ptat", "dead_ctat", "dead_ptat",
                     "kick_ctat", "kick_ptat", "vh", "ptat_loop", "ctat_loop"]
SOURCE_EVENTS = ["period_ctat", "period_ptat", "trip_ctat", "trip_ptat", "dead_ctat", "dead_ptat", "vh"]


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
        log = (folder / "run.log").read_text(errors="replace").splitlines()
        errors = [line for line in log if line.lstrip().lower().startswith("error")]
        if errors:
            raise SimulationError(f"{name}: {errors[0].strip()} (see {folder / 'run.log'})")
        if any(post.TRANSIENT_OP in line for line in log):
            raise SimulationError(f"{name}: an operating point came from ngspice's transient fallback, so the run "
                                  f"is void (see {folder / 'run.log'})")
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
    for loop in ("ptat_loop", "ctat_loop", "iptat", "ictat", "imonitor", "ithreshold"):
        running(name, columns[loop], loop)
    return temperature, columns


def running(name, values, loop):
    try:
        measure.least_current(values, loop)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def core_at(core, temperature, monitor=False):
    """The core's currents and threshold at one temperature; with monitor, the monitor's current is under iptat."""
    sweep, columns = core
    current = {name: float(np.interp(temperature, sweep, columns[name]))
               for name in ("iptat", "ictat", "imonitor", "ithreshold", "ibias")}
    if monitor:
        current["iptat"] = current["imonitor"]
    return current, float(np.interp(temperature, sweep, columns["vthreshold"]))


def check_phases(folder, events):
    """Both periods, both dead times and the threshold positive, and each dead time under half its period."""
    for name in ("period_ctat", "period_ptat", "dead_ctat", "dead_ptat", "vh"):
        if not events[name] > 0:
            raise SimulationError(f"{folder.name}: {name} is {events[name]:g}, not positive")
    for phase in ("ctat", "ptat"):
        if not events[f"dead_{phase}"] < events[f"period_{phase}"] / 2:
            raise SimulationError(f"{folder.name}: the {phase} dead time is not under half its period")


def oscillator(simulator, core, temperature, monitor=False):
    """Periods of each phase; with monitor, the second phase is the monitor's and its current is under iptat."""
    current, vh = core_at(core, temperature, monitor)

    # six periods of each phase, from an upper bound of the period
    ctat_bound = CAPACITANCE_BOUND * vh / current["ictat"]
    ptat_bound = CAPACITANCE_BOUND * vh / current["iptat"]
    t_switch = 2e-6 + 6.5 * ctat_bound
    t_stop = t_switch + 4e-6 + 6.5 * ptat_bound
    parameters = {"t_switch": t_switch, "t_stop": t_stop, "monitor": int(monitor)}
    cells = [os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)]
    name = f"{'monitor' if monitor else 'oscillator'}_{temperature:g}c"
    folder = simulator.run(name, "oscillator.sp", parameters, temperature=temperature, cells=cells)
    events = read(folder, post.read_events, folder / "oscillator.out", OSCILLATOR_EVENTS)
    check_phases(folder, events)
    for name in ("ptat_loop", "ctat_loop"):
        running(folder.name, events[name], name)
    events.update(current)
    return events


def oscillator_sources(simulator, core, temperature, seed=None, monitor=False):
    """Periods of each phase of the comparator and timing block alone, fed by the nominal core's currents.

    With a seed, every device of the deck takes that seed's mismatch, so it lands on these two blocks only.
    With monitor, the second phase carries the monitor's current.
    """
    current, vh = core_at(core, temperature, monitor)
    t_switch = SOURCE_SETTLE + SOURCE_PERIODS * CAPACITANCE_BOUND * vh / current["ictat"]
    t_stop = t_switch + SOURCE_SETTLE + SOURCE_PERIODS * CAPACITANCE_BOUND * vh / current["iptat"]
    parameters = {"cur_ptat": current["iptat"], "cur_ctat": current["ictat"], "cur_threshold": current["ithreshold"],
                  "cur_bias": current["ibias"], "t_settle": SOURCE_SETTLE, "t_switch": t_switch, "t_stop": t_stop}
    cells = [os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)]
    name = f"sources_{'monitor_' if monitor else ''}{temperature:g}c" + ("" if seed is None else f"_seed_{seed}")
    folder = simulator.run(name, "oscillator_sources.sp", parameters, seed=seed, temperature=temperature, cells=cells)
    events = read(folder, post.read_events, folder / "oscillator.out", SOURCE_EVENTS)
    check_phases(folder, events)
    events.update(current)
    return events


def gather(tasks, processes=PROCESSES):
    """Results of {key: (function, *arguments)}, run at most processes at a time in the order given.

    The first failure cancels what has not started and is raised once the running ones end.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {key: pool.submit(*task) for key, task in tasks.items()}
        done, _ = concurrent.futures.wait(futures.values(), return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [future for future in futures.values() if future in done and future.exception() is not None]
        if failed:
            for future in futures.values():
                future.cancel()
            raise failed[0].exception()
        return {key: future.result() for key, future in futures.items()}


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


def oscillator_factors(nominal, samples, temperature):
    """q and dead time of each sample over the nominal's at each temperature, by phase.

    nominal and samples are Oscillators run at the same temperatures. The result holds q_ctat, q_ptat,
    dead_ctat and dead_ptat, each indexed [sample, temperature].
    """
    if not samples:
        raise ValueError("no oscillator samples")
    factors = {f"{part}_{phase}": [] for part in ("q", "dead") for phase in ("ctat", "ptat")}
    for sample in samples:
        if not np.array_equal(sample.temperature, nominal.temperature):
            raise ValueError("an oscillator sample was run at other temperatures than the nominal")
        ratios = {}
        for phase in ("ctat", "ptat"):
            for part, table, reference in (("q", sample.q, nominal.q), ("dead", sample.dead, nominal.dead)):
                ratio = table[phase] / reference[phase]
                if not np.all(np.isfinite(ratio) & (ratio > 0)):
                    raise ValueError(f"an oscillator sample's {part} of the {phase} phase is not a positive ratio")
                ratios[f"{part}_{phase}"] = ratio
        departure = np.abs(np.log(ratios["q_ctat"] / ratios["q_ptat"]))
        if np.any(departure > PHASE_DEPARTURE_LIMIT):
            worst = int(np.argmax(departure))
            raise ValueError(f"the phases of an oscillator sample part by {100 * departure[worst]:.1f}% at "
                             f"{sample.temperature[worst]:g} degC, more than {100 * PHASE_DEPARTURE_LIMIT:g}%")
        for name, ratio in ratios.items():
            factors[name].append(sample.at(ratio, temperature))
    return {name: np.array(rows) for name, rows in factors.items()}


def vary(period, dead, q_factor=1.0, dead_factor=1.0, scale=1.0):
    """Period whose ramp part is scaled by q_factor over the current's scale and whose dead time by dead_factor."""
    period = np.asarray(period, dtype=float)
    return (period - dead) * q_factor / scale + dead * dead_factor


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

def draw_conversions(rng, shape):
    """Clock phases of the first edge of each phase and unit normals for each phase's jitter, one per conversion."""
    return rng.random(shape), rng.random(shape), rng.standard_normal(shape), rng.standard_normal(shape)


def count_codes(ctat_period, ptat_period, window, draws, ctat_error=0.0, ptat_error=0.0, quantized=True):
    """Codes N and clock counts M of conversions with the given draws, periods in seconds.

    The first edge of each phase reaches the control at a uniform phase within its clock. M counts
    the clocks until the window-th CTAT edge is seen, and N the PTAT edges seen within the next M
    clocks, as the control does. A saturated count gives N = 0. Unquantized, N is the smooth code
    of the same jittered periods and M is W Tctat/Tclk.
    """
    ctat_phase, ptat_phase, ctat_noise, ptat_noise = draws
    shape = np.shape(ctat_phase)
    ctat = np.asarray(ctat_period, dtype=float) * (1 + ctat_error * ctat_noise)
    ptat = np.asarray(ptat_period, dtype=float) * (1 + ptat_error * ptat_noise)
    if not quantized:
        return np.broadcast_to(smooth_code(ctat, ptat, window), shape), np.broadcast_to(window * ctat / CLOCK, shape)
    ctat = ctat / CLOCK
    ptat = ptat / CLOCK
    if np.any(ptat < 1.5) or np.any(ctat < 1.5):
        raise ValueError("a period is shorter than 1.5 clocks, which the synchroniser cannot follow")
    clocks = np.ceil(window * ctat - ctat_phase)
    codes = np.floor((clocks + ptat_phase) / ptat)
    codes = np.where((clocks > CLOCKS_FULL) | (codes > COUNT_FULL), 0, codes)
    return np.broadcast_to(codes, shape), np.broadcast_to(clocks, shape)


def convert(ctat_period, ptat_period, window, rng, shape=None, ctat_error=0.0, ptat_error=0.0):
    """Codes N and clock counts M of conversions whose clock phases and jitter rng draws."""
    if shape is None:
        shape = np.broadcast(np.asarray(ctat_period), np.asarray(ptat_period)).shape
    return count_codes(ctat_period, ptat_period, window, draw_conversions(rng, shape), ctat_error, ptat_error)


def mean_code(ctat_period, ptat_period, window):
    """Code of a conversion averaged over both clock phases, exactly, as convert draws them.

    M is floor(x) + 1 with the probability of x's fraction and floor(x) otherwise (x = W Tctat/Tclk), and
    floor((M + phase)/p) adds one over the part of the phase that carries M + phase past the next multiple of p.
    """
    ctat = np.asarray(ctat_period, dtype=float) / CLOCK
    ptat = np.asarray(ptat_period, dtype=float) / CLOCK
    if np.any(ptat < 1.5) or np.any(ctat < 1.5):
        raise ValueError("a period is shorter than 1.5 clocks, which the synchroniser cannot follow")
    x = window * ctat
    low = np.floor(x)
    if np.any(low + 1 > CLOCKS_FULL) or np.any(np.floor((low + 2) / ptat) > COUNT_FULL):
        raise ValueError("a conversion can saturate its counter")

    def over_phase(clocks):
        whole = np.floor(clocks / ptat)
        return whole + np.clip(clocks + 1 - (whole + 1) * ptat, 0.0, 1.0)

    share = x - low
    return ((1 - share) * over_phase(low) + share * over_phase(low + 1))[()]


def smooth_code(ctat_period, ptat_period, window):
    """Code averaged over both clock phases and over the die's fine position against the clock.

    The mean over clock phases alone sticks to whole codes wherever the two values of M hold no multiple
    of the period between them, a ripple of up to half an LSB that belongs to one die's exact ratio. The
    process table and the curvature must hold what every die shares, so they take the smooth mean,
    (W Tctat/Tclk + 1/2) / (Tptat/Tclk) - 1/2.
    """
    ctat = np.asarray(ctat_period, dtype=float) / CLOCK
    ptat = np.asarray(ptat_period, dtype=float) / CLOCK
    if np.any(ptat < 1.5) or np.any(ctat < 1.5):
        raise ValueError("a period is shorter than 1.5 clocks, which the synchroniser cannot follow")
    clocks = window * ctat
    if np.any(clocks + 1 > CLOCKS_FULL) or np.any((clocks + 2) / ptat > COUNT_FULL):
        raise ValueError("a conversion can saturate its counter")
    return ((clocks + 0.5) / ptat - 0.5)[()]


def ptat_for_code(ctat_period, code, window):
    """Second-phase period in seconds whose smooth code is code."""
    code = np.asarray(code, dtype=float)
    if np.any(~np.isfinite(code) | (code < 1)):
        raise ValueError("a target code is under 1 or not a number")
    return (CLOCK * (window * np.asarray(ctat_period, dtype=float) / CLOCK + 0.5) / (code + 0.5))[()]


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


def mismatch_fit(sweep, nominal_ratio, sample_ratios, nominal_monitor=None, sample_monitors=None):
    """Gain and temperature slope of ln(ratio / nominal) in each sample, and the worst departure from them.

    With the monitor's current over ICTAT, nominal and of each sample, a third coefficient is
    ln(monitor / nominal) at the monitor's temperature, so the draws keep its correlation with the ratio.
    """
    x = slope_axis(sweep)
    basis = np.stack([np.ones_like(x), x], axis=1)
    logs = np.log(np.asarray(sample_ratios) / nominal_ratio)
    coefficients, *_ = np.linalg.lstsq(basis, logs.T, rcond=None)
    departure = np.max(np.abs(logs - (basis @ coefficients).T))
    coefficients = coefficients.T
    if sample_monitors is not None:
        monitor = np.log(np.asarray(sample_monitors) / nominal_monitor)
        monitor = np.array([np.interp(MONITOR_TEMPERATURE, sweep, row) for row in np.atleast_2d(monitor)])
        if monitor.size != coefficients.shape[0]:
            raise ValueError(f"{monitor.size} monitor samples against {coefficients.shape[0]} ratio samples")
        coefficients = np.column_stack([coefficients, monitor])
    return coefficients, float(departure)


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
    """Mean code of the nominal die at each reading temperature, over clock phases."""
    ctat, ptat = model.periods(READ_TEMPERATURES)
    try:
        return mean_code(ctat, ptat, WINDOW)
    except ValueError as error:
        raise SimulationError(f"nominal curve: {error}") from None


def smooth_curve(model):
    """Smooth code of the nominal die at each reading temperature."""
    ctat, ptat = model.periods(READ_TEMPERATURES)
    try:
        return smooth_code(ctat, ptat, WINDOW)
    except ValueError as error:
        raise SimulationError(f"nominal curve: {error}") from None


class Monitor:
    """The monitor run at 30 degC: the CTAT period, and the monitor period as ramp and dead time."""

    def __init__(self, run):
        self.ctat = run["period_ctat"]
        self.dead = run["dead_ptat"]
        self.ramp = run["period_ptat"] - run["dead_ptat"]

    def count(self):
        """Smooth monitor count of the nominal die."""
        try:
            return float(smooth_code(self.ctat, self.ramp + self.dead, WINDOW))
        except ValueError as error:
            raise SimulationError(f"monitor count: {error}") from None

    def period(self, count, scale=1.0):
        """Monitor period of a die whose smooth count is count, its monitor current then scaled by scale."""
        period = ptat_for_code(self.ctat, count, WINDOW)
        return (period - self.dead) / scale + self.dead


def monitor_model(simulator, core):
    return Monitor(oscillator(simulator, core, MONITOR_TEMPERATURE, monitor=True))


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
    runs = gather({t: (oscillator, simulator, (sweep, columns), t) for t in OSCILLATOR_TEMPERATURES})
    return Model(sweep, columns, Oscillator(runs))


def curve(simulator, note):
    """Writes the nominal curve of this corner in the stored curve's form."""
    codes = nominal_curve(nominal_model(simulator))
    trim.write_curve(simulator.folder / CURVE_NAME, READ_TEMPERATURES, codes, note)
    return {f"code_{t:g}c": float(codes[READ_TEMPERATURES == t][0]) for t in (FIRST, 27.0, LAST)}


def characterise(simulator, note):
    """Smooth nominal curve and monitor count of this process point, for the monitor table."""
    model = nominal_model(simulator)
    codes = smooth_curve(model)
    count = monitor_model(simulator, (model.sweep, model.columns)).count()
    trim.write_curve(simulator.folder / POINT_CURVE_NAME, READ_TEMPERATURES, codes, note, digits=9)
    (simulator.folder / POINT_MONITOR_NAME).write_text(f"monitor_count {count:.9g}\n")
    return {"monitor_count": count, "code_30c": float(codes[READ_TEMPERATURES == MONITOR_TEMPERATURE][0])}


def table_check(simulator, table_path=trim.MONITOR_TABLE, curves_path=PROCESS_CURVES):
    """The nominal die's monitor count and code at 30 degC against the monitor table at this corner's process point."""
    _, process = monitor_table(table_path, curves_path)
    table_curve, table_count = process.point(header_point(simulator.header))
    sweep, columns = core_sweep(simulator, "core")
    tasks = {t: (oscillator, simulator, (sweep, columns), t) for t in OSCILLATOR_TEMPERATURES}
    tasks["monitor"] = (oscillator, simulator, (sweep, columns), MONITOR_TEMPERATURE, True)
    runs = gather(tasks)
    model = Model(sweep, columns, Oscillator({t: runs[t] for t in OSCILLATOR_TEMPERATURES}))
    count = Monitor(runs["monitor"]).count()
    column = int(np.flatnonzero(READ_TEMPERATURES == trim.TRIM_ONE)[0])
    code = smooth_curve(model)[column]
    return {"monitor_table_pct": 100 * (count / table_count - 1),
            "curve_table_pct": float(100 * (code / table_curve[column] - 1)),
            "monitor_count": count, "code_30c": float(code)}


# process of the lot

def point_axes(name):
    """alpha, beta and gamma of a process point named tt, ss_rc_low, ff_rc_high and so on."""
    process, _, passives = name.partition("_rc_")
    if process not in TRANSISTOR_AXES or (passives and passives not in ("low", "high")):
        raise ValueError(f"process point {name!r} is none of tt, ss, ff, sf and fs with an optional _rc_low or _rc_high")
    return (*TRANSISTOR_AXES[process], PASSIVE_AXIS[passives or "typical"])


def point_name(process, passives):
    return process if passives == "typical" else f"{process}_rc_{passives}"


def header_point(header):
    """The process point that a corner header loads: its fet corner and its res and cap corner."""
    fet = re.findall(r"parameters_fet_(\w+)\.spice", header)
    rescap = re.findall(r"rescap/res_([a-z]+)__cap_([a-z]+)(?:__lin)?\.spice", header)
    if len(set(fet)) != 1 or len(set(rescap)) != 1:
        raise SimulationError("the corner header does not load one fet corner and one res and cap corner")
    res, cap = rescap[0]
    if res != cap:
        raise SimulationError(f"the corner header loads res {res} with cap {cap}, which no process point has")
    if fet[0] not in TRANSISTOR_AXES or res not in PASSIVE_AXIS:
        raise SimulationError(f"the corner header loads {fet[0]} with res and cap {res}, which no process point has")
    return point_name(fet[0], res)


def process_basis(axes):
    """{1, alpha, alpha^2, beta, beta^2} x {1, gamma, gamma^2} at each row of axes."""
    alpha, beta, gamma = np.asarray(axes, dtype=float).T
    transistor = np.stack([np.ones_like(alpha), alpha, alpha ** 2, beta, beta ** 2], axis=1)
    passive = np.stack([np.ones_like(gamma), gamma, gamma ** 2], axis=1)
    return (transistor[:, :, None] * passive[:, None, :]).reshape(len(alpha), -1)


def write_process_curves(path, temperatures, points, codes, notes):
    """Nominal curve of each process point, a column each."""
    lines = [f"# {note}" for note in notes]
    lines.append(",".join(["temperature", *points]))
    lines += [",".join([f"{degc:g}", *(f"{value:.9g}" for value in row)]) for degc, row in zip(temperatures, codes)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_process_curves(path, points):
    """Codes of the named points' nominal curves at READ_TEMPERATURES, points along the first axis."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: the process curves are missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: the process curves cannot be read ({error.__class__.__name__})") from None
    lines = [(number, [field.strip() for field in line.split(",")]) for number, line in enumerate(lines, 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1][:1] != ["temperature"]:
        raise ValueError(f"{path}: the first line is not a header that starts with temperature")
    header = lines[0][1][1:]
    if sorted(header) != sorted(points) or len(set(header)) != len(header):
        raise ValueError(f"{path}: its points ({', '.join(header)}) are not the monitor table's ({', '.join(points)})")
    rows = []
    for number, fields in lines[1:]:
        try:
            if len(fields) != len(header) + 1:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a temperature and {len(header)} codes") from None
    table = np.array(rows) if rows else np.zeros((0, len(header) + 1))
    if table.shape[0] != READ_TEMPERATURES.size or np.any(table[:, 0] != READ_TEMPERATURES):
        raise ValueError(f"{path}: the temperatures are not {FIRST:g} to {LAST:g} degC in steps of 1 degC")
    codes = table[:, 1:]
    if not np.all(np.isfinite(codes) & (codes > 0)):
        raise ValueError(f"{path}: a code is not a positive finite number")
    return codes[:, [header.index(point) for point in points]].T


class Process:
    """Nominal curve and monitor count anywhere in the lot, interpolated in log code between the 15 points."""

    def __init__(self, table, curves):
        self.points = table.points
        try:
            axes = np.array([point_axes(point) for point in self.points])
        except ValueError as error:
            raise SimulationError(str(error)) from None
        basis = process_basis(axes)
        if basis.shape[0] != basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
            raise SimulationError(f"the monitor table's {len(self.points)} points are not the 15 that fix the "
                                  "interpolation (tt, ss, ff, sf and fs, each with res and cap typical, low and high)")

        # the table's a and b are the lines through its own curves
        column = [int(np.flatnonzero(READ_TEMPERATURES == degc)[0]) for degc in (trim.TRIM_LOW, trim.TRIM_HIGH)]
        a, b = trim.two_point(curves[:, column[0]], curves[:, column[1]])
        if not (np.allclose(a, table.a, rtol=1e-6) and np.allclose(b, table.b, rtol=1e-6)):
            raise SimulationError("the monitor table's a and b are not the 10/60 lines of the process curves")

        self.curves = curves
        self.monitor = table.monitor
        self.curve_coefficients = np.linalg.solve(basis, np.log(curves))
        self.monitor_coefficients = np.linalg.solve(basis, np.log(table.monitor))

    def at(self, axes):
        """Curves (point, temperature) and monitor counts at each row of axes."""
        basis = process_basis(np.atleast_2d(axes))
        return np.exp(basis @ self.curve_coefficients), np.exp(basis @ self.monitor_coefficients)

    def point(self, name):
        if name not in self.points:
            raise SimulationError(f"the monitor table has no process point {name}")
        index = self.points.index(name)
        return self.curves[index], self.monitor[index]


def draw_process(rng, count=DIES):
    axes = rng.normal(0.0, PROCESS_SIGMA, size=(count, 3))
    while np.any(outside := np.abs(axes) > 1):
        axes[outside] = rng.normal(0.0, PROCESS_SIGMA, size=np.count_nonzero(outside))
    return axes


def monitor_table(path=trim.MONITOR_TABLE, curves_path=PROCESS_CURVES):
    try:
        table = trim.read_monitor_table(path)
        return table, Process(table, read_process_curves(curves_path, table.points))
    except ValueError as error:
        raise SimulationError(str(error)) from None


def one_point_errors(codes, trim_one, a, b):
    """Error in degC of each die's readings after the one-point trim on the curve (a, b)."""
    a1, b1 = trim.one_point(trim_one, a, b)
    return trim.temperature(codes, a1[:, None], b1[:, None]) - READ_TEMPERATURES


def monitor_errors(codes, trim_one, counts, table):
    """Error in degC of each die's readings after the monitor trim, the typical curvature taken off.

    A count outside the table's span is trimmed on the fit extended, where production would reject the die.
    """
    a, b = trim.monitor_trim(trim_one, counts, table, strict=False)
    readings = trim.temperature(codes, np.asarray(a)[:, None], np.asarray(b)[:, None])
    return trim.take_curvature_off(readings, table) - READ_TEMPERATURES


def bench(simulator, seeds=SAMPLE_SEEDS, dies=DIES, corner_temperature=27.0, curve_path=TYPICAL_CURVE,
          table_path=trim.MONITOR_TABLE, curves_path=PROCESS_CURVES, oscillator_seeds=OSCILLATOR_SEEDS):
    typical_a, typical_b = stored_curve(curve_path)
    table, process = monitor_table(table_path, curves_path)
    table_curve, table_count = process.point(header_point(simulator.header))
    sweep, columns = core_sweep(simulator, "core")
    core = (sweep, columns)
    nominal_ratio = columns["iptat"] / columns["ictat"]
    nominal_monitor = columns["imonitor"] / columns["ictat"]

    # every other deck, the real-core oscillator runs first because they take longest
    tasks = {("oscillator", t): (oscillator, simulator, core, t) for t in OSCILLATOR_TEMPERATURES}
    tasks["monitor"] = (oscillator, simulator, core, MONITOR_TEMPERATURE, True)
    for seed in (None, *oscillator_seeds):
        for t in OSCILLATOR_TEMPERATURES:
            tasks[("sources", seed, t)] = (oscillator_sources, simulator, core, t, seed)
        tasks[("sources_monitor", seed)] = (oscillator_sources, simulator, core, MONITOR_TEMPERATURE, seed, True)
    for seed in seeds:
        tasks[("core", seed)] = (core_sweep, simulator, f"core_sample_{seed}", seed)
    tasks["noise"] = (noise, simulator, core, corner_temperature)
    results = gather(tasks)

    # mismatch of the ratio and the monitor from the simulated samples
    sample_ratios, sample_monitors = [], []
    for seed in seeds:
        sample_sweep, sample = results[("core", seed)]
        if sample_sweep.shape != sweep.shape or np.any(np.abs(sample_sweep - sweep) > 1e-6):
            raise SimulationError(f"core_sample_{seed}: its temperatures differ from the nominal sweep")
        sample_ratios.append(sample["iptat"] / sample["ictat"])
        sample_monitors.append(sample["imonitor"] / sample["ictat"])
    sample_ratios = np.array(sample_ratios)
    coefficients, departure = mismatch_fit(sweep, nominal_ratio, sample_ratios, nominal_monitor, sample_monitors)
    at_27 = np.array([np.interp(27.0, sweep, ratio) for ratio in sample_ratios])

    # oscillator over temperature and in the monitor phase, noise at the corner's temperature
    oscillator_model = Oscillator({t: results[("oscillator", t)] for t in OSCILLATOR_TEMPERATURES})
    model = Model(sweep, columns, oscillator_model)
    monitor = Monitor(results["monitor"])
    spectra = results["noise"]

    # mismatch of the comparator and timing block, as each seed's departure from the nominal ideal-source run
    def sources(seed):
        return Oscillator({t: results[("sources", seed, t)] for t in OSCILLATOR_TEMPERATURES})

    def sources_monitor(seed):
        return Oscillator({MONITOR_TEMPERATURE: results[("sources_monitor", seed)]})

    try:
        factors = oscillator_factors(sources(None), [sources(seed) for seed in oscillator_seeds], READ_TEMPERATURES)
        monitor_samples = [sources_monitor(seed) for seed in oscillator_seeds]
        monitor_factors = oscillator_factors(sources_monitor(None), monitor_samples, [MONITOR_TEMPERATURE])
    except ValueError as error:
        raise SimulationError(f"oscillator mismatch: {error}") from None

    ctat_period, ptat_period = model.periods(corner_temperature)
    iptat, ictat, _ = model.currents(corner_temperature)
    vh = np.interp(corner_temperature, sweep, columns["vthreshold"])
    ratio = float(ctat_period / ptat_period)
    ctat_jitter = relative_jitter(spectra, "ctat", ictat, ctat_period,
                                  oscillator_model.at(oscillator_model.dead["ctat"], corner_temperature), vh, WINDOW)
    ptat_jitter = relative_jitter(spectra, "ptat", iptat, ptat_period,
                                  oscillator_model.at(oscillator_model.dead["ptat"], corner_temperature), vh,
                                  WINDOW * ratio)

    # dies of this corner's nominal process: the core's mismatch and one oscillator seed each
    die = draw_dies(coefficients, np.random.default_rng(DIE_SEED), dies)
    pick = np.random.default_rng(OSCILLATOR_DRAW_SEED).integers(len(oscillator_seeds), size=dies)
    scale = np.exp(die[:, :1] + die[:, 1:2] * slope_axis(READ_TEMPERATURES))
    die_factors = {name: table[pick] for name, table in factors.items()}
    die_monitor_factors = {name: table[pick, 0] for name, table in monitor_factors.items()}
    unit = dict.fromkeys(die_factors, 1.0)
    nominal_ctat, nominal_ptat = model.periods(READ_TEMPERATURES)
    dead_ctat = oscillator_model.at(oscillator_model.dead["ctat"], READ_TEMPERATURES)
    dead_ptat = oscillator_model.at(oscillator_model.dead["ptat"], READ_TEMPERATURES)
    shape = (dies, READ_TEMPERATURES.size)

    def die_periods(core_scale, factor):
        ctat = vary(nominal_ctat, dead_ctat, factor["q_ctat"], factor["dead_ctat"])
        ptat = vary(nominal_ptat, dead_ptat, factor["q_ptat"], factor["dead_ptat"], core_scale)
        return np.broadcast_to(ctat, shape), np.broadcast_to(ptat, shape)

    # each set of conversions keeps its own clock phases and jitter draws in every variant below
    rng = np.random.default_rng(CONVERSION_SEED)
    draws = {name: draw_conversions(rng, shape if name in ("read", "lot_read") else shape[:1])
             for name in ("read", "trim_low", "trim_high", "trim_one", "lot_read", "lot_one", "monitor")}

    def read_codes(ctat, ptat, draw, jitter=True, quantized=True):
        errors = (ctat_jitter, ptat_jitter) if jitter else (0.0, 0.0)
        try:
            codes, _ = count_codes(ctat, ptat, WINDOW, draws[draw], *errors, quantized=quantized)
        except ValueError as error:
            raise SimulationError(f"a modelled conversion: {error}") from None
        if np.any(codes == 0):
            raise SimulationError("a modelled conversion saturated its counter")
        return codes

    column = {t: int(np.flatnonzero(READ_TEMPERATURES == t)[0])
              for t in (trim.TRIM_LOW, trim.TRIM_HIGH, trim.TRIM_ONE, 27.0, 35.0)}

    def two_point(ctat, ptat, **options):
        codes = read_codes(ctat, ptat, "read", **options)
        low, high = column[trim.TRIM_LOW], column[trim.TRIM_HIGH]
        a, b = trim.two_point(read_codes(ctat[:, low], ptat[:, low], "trim_low", **options),
                              read_codes(ctat[:, high], ptat[:, high], "trim_high", **options))
        return codes, trim.temperature(codes, a[:, None], b[:, None])

    # two-point trim, as read and with the typical curvature taken off
    ctat, ptat = die_periods(scale, die_factors)
    codes, two_point_readings = two_point(ctat, ptat)
    two_point_errors = two_point_readings - READ_TEMPERATURES
    curvature_errors = trim.take_curvature_off(two_point_readings, table) - READ_TEMPERATURES
    trim_one = read_codes(ctat[:, column[trim.TRIM_ONE]], ptat[:, column[trim.TRIM_ONE]], "trim_one")

    # the same dies with one term at a time held at its nominal value
    held = {"core": (die_periods(1.0, die_factors), {}), "oscillator": (die_periods(scale, unit), {}),
            "jitter": ((ctat, ptat), {"jitter": False}), "quantization": ((ctat, ptat), {"quantized": False})}
    held_errors = {term: two_point(*periods, **options)[1] - READ_TEMPERATURES
                   for term, (periods, options) in held.items()}

    # one-point trim on the stored typical curve, as production stores one for every die,
    # and on this corner's own nominal curve, which a test of the die cannot know
    nominal_codes = nominal_curve(model)
    nominal_a, nominal_b = trim.fit(READ_TEMPERATURES, nominal_codes)
    typical_errors = one_point_errors(codes, trim_one, typical_a, typical_b)
    own_errors = one_point_errors(codes, trim_one, nominal_a, nominal_b)
    untrimmed_errors = trim.temperature(codes, typical_a, typical_b) - READ_TEMPERATURES
    at_one = np.interp(trim.TRIM_ONE, READ_TEMPERATURES, nominal_codes)
    nominal_errors = one_point_errors(nominal_codes[None, :], np.array([at_one]), typical_a, typical_b)

    # the nominal die's smooth codes through its own two-point trim, the error that every die shares
    smooth_codes = smooth_curve(model)
    smooth_a, smooth_b = trim.two_point(smooth_codes[column[trim.TRIM_LOW]], smooth_codes[column[trim.TRIM_HIGH]])
    nominal_two_point = trim.temperature(smooth_codes, smooth_a, smooth_b) - READ_TEMPERATURES

    # this run against the monitor table at its own process point
    nominal_count = monitor.count()
    curve_anchor = smooth_codes / table_curve
    monitor_anchor = nominal_count / table_count
    nominal_monitor_errors = monitor_errors(nominal_codes[None, :], np.array([at_one]), np.array([nominal_count]),
                                            table)

    # the lot: a process point for each die, anchored to this run, with the same mismatch as above
    axes = draw_process(np.random.default_rng(PROCESS_SEED), dies)
    lot_curves, lot_counts = process.at(axes)
    lot_curves = lot_curves * curve_anchor
    lot_counts = lot_counts * monitor_anchor
    try:
        lot_ptat = ptat_for_code(np.broadcast_to(nominal_ctat, lot_curves.shape), lot_curves, WINDOW)
        monitor_periods = monitor.period(lot_counts, np.exp(die[:, 2]))
    except ValueError as error:
        raise SimulationError(f"the lot: {error}") from None
    lot_ptat = vary(lot_ptat, dead_ptat, die_factors["q_ptat"], die_factors["dead_ptat"], scale)
    monitor_ctat = vary(monitor.ctat, results["monitor"]["dead_ctat"], die_monitor_factors["q_ctat"],
                        die_monitor_factors["dead_ctat"])
    monitor_periods = vary(monitor_periods, monitor.dead, die_monitor_factors["q_ptat"],
                           die_monitor_factors["dead_ptat"])

    # the monitor conversion takes the PTAT phase's jitter estimate
    lot_codes = read_codes(ctat, lot_ptat, "lot_read")
    lot_trim_one = read_codes(ctat[:, column[trim.TRIM_ONE]], lot_ptat[:, column[trim.TRIM_ONE]], "lot_one")
    counts = read_codes(monitor_ctat, monitor_periods, "monitor")
    low, high = table.span()
    outside = np.count_nonzero((counts < low) | (counts > high))
    lot_monitor_errors = monitor_errors(lot_codes, lot_trim_one, counts, table)
    lot_stored_errors = one_point_errors(lot_codes, lot_trim_one, typical_a, typical_b)

    # each seed's oscillator against the nominal, as the ratio of its periods at the nominal currents
    seed_ctat = vary(nominal_ctat, dead_ctat, factors["q_ctat"], factors["dead_ctat"])
    seed_ptat = vary(nominal_ptat, dead_ptat, factors["q_ptat"], factors["dead_ptat"])
    seed_ratio = seed_ctat / seed_ptat * nominal_ptat / nominal_ctat
    seed_log = np.log(seed_ratio)
    chord = (seed_log[:, column[trim.TRIM_LOW]] + seed_log[:, column[trim.TRIM_HIGH]]) / 2
    seed_bow = seed_log[:, column[35.0]] - chord

    figures = {}
    figures["trim2_error_degc"], figures["trim2_worst_at_degc"] = error_band(READ_TEMPERATURES, two_point_errors)
    for term, errors in held_errors.items():
        figures[f"trim2_error_no_{term}_degc"], _ = error_band(READ_TEMPERATURES, errors)
    figures["trim2_nominal_die_degc"] = float(np.max(np.abs(nominal_two_point)))
    figures["trim2_curvature_error_degc"], _ = error_band(READ_TEMPERATURES, curvature_errors)
    figures["trim1_error_degc"], figures["trim1_worst_at_degc"] = error_band(READ_TEMPERATURES, lot_monitor_errors)
    figures["trim1_stored_only_degc"], _ = error_band(READ_TEMPERATURES, lot_stored_errors)
    figures["trim1_monitor_nominal_die_degc"] = float(np.max(np.abs(nominal_monitor_errors)))
    figures["trim1_nominal_die_degc"] = float(np.max(np.abs(nominal_errors)))
    figures["trim1_corner_error_degc"], _ = error_band(READ_TEMPERATURES, typical_errors)
    figures["trim1_own_curve_error_degc"], _ = error_band(READ_TEMPERATURES, own_errors)
    figures["untrimmed_error_degc"], _ = error_band(READ_TEMPERATURES, untrimmed_errors)
    figures["trim2_largest_die_degc"] = float(np.max(np.abs(two_point_errors)))
    figures["monitor_count"] = nominal_count
    figures["monitor_spread_pct"] = float(100 * np.std(coefficients[:, 2], ddof=1))
    figures["monitor_outside_dies"] = outside
    figures["ratio_spread_pct"] = float(100 * np.std(at_27, ddof=1) / np.mean(at_27))
    figures["mismatch_departure_pct"] = 100 * departure
    figures["oscillator_ratio_spread_pct"] = float(100 * np.std(seed_ratio[:, column[27.0]], ddof=1))
    figures["oscillator_bow_spread_pct"] = float(100 * np.std(seed_bow, ddof=1))
    figures["dead_ctat_ns"] = float(1e9 * oscillator_model.at(oscillator_model.dead["ctat"], corner_temperature))
    figures["dead_ptat_ns"] = float(1e9 * oscillator_model.at(oscillator_model.dead["ptat"], corner_temperature))
    figures["dead_monitor_ns"] = 1e9 * monitor.dead
    figures["trip_ctat_mv"] = float(1e3 * oscillator_model.at(oscillator_model.trip["ctat"], corner_temperature))
    figures["trip_ptat_mv"] = float(1e3 * oscillator_model.at(oscillator_model.trip["ptat"], corner_temperature))
    figures["jitter_ctat_ppm"] = 1e6 * ctat_jitter
    figures["jitter_ptat_ppm"] = 1e6 * ptat_jitter
    figures["code_27c"] = float(np.interp(27.0, READ_TEMPERATURES, nominal_codes))

    rows = np.column_stack([READ_TEMPERATURES, nominal_codes,
                             two_point_errors.mean(axis=0), two_point_errors.std(axis=0, ddof=1),
                             curvature_errors.mean(axis=0), curvature_errors.std(axis=0, ddof=1),
                             lot_monitor_errors.mean(axis=0), lot_monitor_errors.std(axis=0, ddof=1),
                             lot_stored_errors.mean(axis=0), lot_stored_errors.std(axis=0, ddof=1),
                             typical_errors.mean(axis=0), typical_errors.std(axis=0, ddof=1),
                             own_errors.mean(axis=0), own_errors.std(axis=0, ddof=1),
                             untrimmed_errors.mean(axis=0), untrimmed_errors.std(axis=0, ddof=1)])
    np.savetxt(simulator.folder / "model.csv", rows, delimiter=",", fmt="%.6g",
               header="temperature,code_mean,trim2_mean,trim2_sigma,trim2_curvature_mean,trim2_curvature_sigma,"
                      "trim1_mean,trim1_sigma,trim1_stored_mean,trim1_stored_sigma,trim1_corner_mean,"
                      "trim1_corner_sigma,trim1_own_mean,trim1_own_sigma,untrimmed_mean,untrimmed_sigma",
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


def command_bench(label, what, names, figures_of):
    """Runs a sign-off command bench: figures_of(environment) under numpy's raising error state, then its
    figures printed as name = value. Returns 2 if an environment name is not set, 1 on an error or a figure
    that is not a number, else 0."""
    if missing := [name for name in names if not os.environ.get(name)]:
        print(f"{', '.join(missing)} not set: {what} runs as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures = figures_of(os.environ)
    except (SimulationError, ValueError, FloatingPointError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{label}: figure {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {show(value)}")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m khotsense.model")
    parser.add_argument("mode", choices=["bench", "agreement", "curve", "characterise", "table"])
    options = parser.parse_args(arguments)

    def figures_of(environment):
        temperature = float(environment["SIGNOFF_TEMP"])
        simulator = Simulator(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        corner = environment.get("SIGNOFF_CORNER", "an unnamed corner")
        if options.mode == "bench":
            return bench(simulator, corner_temperature=temperature)
        if options.mode == "curve":
            return curve(simulator, f"generated by `make typical-curve` from the curve bench of signoff/khotsense.toml "
                                    f"at {corner}: mean code of the nominal die, 256-period window")
        if options.mode == "characterise":
            return characterise(simulator, f"process point {corner}, written by the model's characterise mode: "
                                           "smooth code of the nominal die, 256-period window")
        if options.mode == "table":
            return table_check(simulator)
        return agreement(simulator, temperature)

    return command_bench("model", "the model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"),
                         figures_of)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
