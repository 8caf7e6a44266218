import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from khotsense import measure
from khotsense.model import DECKS, Simulator, command_bench, core_sweep, oscillator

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
    def figures_of(environment):
        return bench(PreciseSimulator(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                                      environment["SIGNOFF_NETLIST"]))

    return command_bench("bow", "the bow bench", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"), figures_of)


if __name__ == "__main__":
    sys.exit(main())
