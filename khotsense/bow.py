import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from khotsense import measure
from khotsense.model import DECKS, SimulationError, Simulator, core_sweep, oscillator, show

TEMPERATURES = (0.0, 10.0, 20.0, 35.0, 50.0, 60.0, 70.0)

# each oscillator run is one single-threaded ngspice process
WORKERS = 4


class PreciseSimulator(Simulator):
    """The model's decks with a tighter relative tolerance.

    At ngspice's default reltol the charge on the ramp, and so a period, moves by a few tenths of a percent
    with the time step, which is the size of the bow to be judged.
    """

    def run(self, name, deck, parameters=None, seed=None, temperature=None, cells=(), body=None):
        if body is None:
            body = (DECKS / deck).read_text().split("\n", 1)[1]
        return super().run(name, deck, parameters, seed, temperature, cells, ".options reltol=1e-4\n" + body)


def ratio_factors(simulator, temperatures=TEMPERATURES, workers=WORKERS):
    """Period ratio of the two phases over the core's DC current ratio, at each temperature."""
    core = core_sweep(simulator, "core")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda t: oscillator(simulator, core, t), temperatures))
    factors = [run["period_ctat"] / run["period_ptat"] * run["ictat"] / run["iptat"] for run in runs]
    return np.array(factors), runs


def bench(simulator):
    factors, runs = ratio_factors(simulator)
    departure, worst, worst_at = measure.ratio_bow(TEMPERATURES, factors)
    figures = {"bow_pct": abs(worst), "bow_signed_pct": worst, "bow_at_degc": worst_at}
    for temperature, value, run in zip(TEMPERATURES, departure, runs):
        figures[f"bow_{temperature:g}c_pct"] = float(value)
        figures[f"trip_gap_{temperature:g}c_mv"] = 1e3 * (run["trip_ctat"] - run["trip_ptat"])
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not os.environ.get(name)]:
        print(f"{', '.join(missing)} not set: the bow bench runs as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        simulator = PreciseSimulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures = bench(simulator)
    except (SimulationError, ValueError, FloatingPointError, OSError) as error:
        print(f"bow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"bow: figure {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
