"""Band bank off-state stress"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.raw import RawFileError, read_raw

BITS = (0, 1)


def time_mean(t, y):
    return np.trapezoid(y, t) / (t[-1] - t[0])


def main():
    # Read the band word 0 run
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "band_bank_stress.raw")
    try:
        run = read_raw(path)
        t = run["time"]
        tank = run["v(tank_p)"] - run["v(tank_n)"]
        nodes = {bit: (run[f"v(b{bit})"], run[f"v(s{bit}_p)"], run[f"v(s{bit}_n)"], run[f"v(m{bit})"])
                 for bit in BITS}
    except (RawFileError, KeyError) as reason:
        print("band_bank: cannot read the stress run,", reason)
        return 1
    print(f"band_bank: stress run holds {len(t)} points, "
          f"tank {np.max(np.abs(tank)):.3f} V peak differential")
    print(f"stress_tank_peak_v = {np.max(np.abs(tank)):.4f}")

    # Peak junction, oxide and channel voltages of each switch
    for bit, (gate, drain, source, bias) in nodes.items():
        figures = {
            "junction_min_v": min(np.min(drain), np.min(source)),
            "junction_max_v": max(np.max(drain), np.max(source)),
            "oxide_max_v": max(np.max(np.abs(gate - drain)), np.max(np.abs(gate - source))),
            "vds_max_v": np.max(np.abs(drain - source)),
            "node_mean_v": 0.5 * (time_mean(t, drain) + time_mean(t, source)),
            "bias_v": time_mean(t, bias),
        }
        for name, value in figures.items():
            print(f"bit{bit}_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
