"""Start-up with iref rising together with en"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.envelope import NoStartup, startup_time
from pqo.raw import RawFileError, read_raw
from pqo.settle import cycle_mean
from pqo.sinefit import NoOscillation, fit_sine

ENABLE_S = 5e-9
WINDOW_S = 50e-9
MEAN_WINDOW_S = 2e-9
SETTLED_V = 5e-3
FLOOR_V = 0.05
CASES = ("settled", "with_en")


def bias_figures(name, t, v, freq):
    """Final level, worst excursion after enable and settling time of a bias node."""
    rest = np.mean(v[t < ENABLE_S])
    centres, means = cycle_mean(t, v, freq, t[0], t[-1], cycles=max(1, round(MEAN_WINDOW_S * freq)))
    final = np.mean(means[centres > t[-1] - WINDOW_S])
    after = centres > ENABLE_S + MEAN_WINDOW_S
    deviation = means[after] - final
    outside = np.flatnonzero(np.abs(deviation) > SETTLED_V)
    settled = centres[after][outside[-1] + 1] if len(outside) else centres[after][0]
    return {
        f"{name}_rest_v": rest,
        f"{name}_final_v": final,
        f"{name}_low_mv": 1e3 * np.min(deviation),
        f"{name}_high_mv": 1e3 * np.max(deviation),
        f"{name}_settle_ns": 1e9 * (settled - ENABLE_S),
    }


def measure(path):
    run = read_raw(path)
    t = run["time"]
    tank = run["v(tank_p)"] - run["v(tank_n)"]
    stop = t[-1]

    # Fit final amplitude
    fit = fit_sine(t, tank, floor=FLOOR_V, t_start=stop - WINDOW_S)
    figures = {"osc_amp_mv": 1e3 * fit.amplitude, "freq_mhz": fit.freq / 1e6}

    # Time to 90 percent of final amplitude
    figures["startup_ns"] = 1e9 * startup_time(t, tank, fit.amplitude, ENABLE_S, fraction=0.9)
    figures["tank_peak_mv"] = 1e3 * np.max(np.abs(tank))
    figures["iref_peak_v"] = np.max(run["v(iref)"])

    # Follow nbias and the tail
    figures.update(bias_figures("nbias", t, run["v(xdut.nbias)"], fit.freq))
    figures.update(bias_figures("tail", t, run["v(xdut.xvco.tail)"], fit.freq))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for case in CASES:
        try:
            results[case] = measure(os.path.join(folder, f"iref_{case}.raw"))
        except (RawFileError, NoOscillation, NoStartup, KeyError) as reason:
            print(f"iref_with_en: {case} run cannot be measured,", reason)
            return 1
        print(f"iref_with_en: {case} run measured")
    for case in CASES:
        for name, value in results[case].items():
            print(f"{case}_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
