"""Start-up figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.raw import read_raw
from pqo.sinefit import NoOscillation, fit_sine

ENABLE_S = 5e-9
WINDOW_S = 50e-9
ENVELOPE_S = 2e-9
FLOOR_V = 0.05


def envelope(t, v):
    """Peak magnitude over consecutive windows a few periods long."""
    edges = np.arange(t[0], t[-1], ENVELOPE_S)
    index = np.searchsorted(t, edges)
    peaks = [np.max(np.abs(v[a:b])) if b > a else 0.0 for a, b in zip(index[:-1], index[1:])]
    return edges[1:], np.array(peaks)


def main():
    # Read waveforms
    run = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    t = run["time"]
    tank = run["v(tank_p)"] - run["v(tank_n)"]
    stop = t[-1]
    late = t >= stop - WINDOW_S
    print("startup: read", len(t), "points")

    # Measure final amplitude and frequency
    try:
        fit = fit_sine(t, tank, floor=FLOOR_V, t_start=stop - WINDOW_S)
    except NoOscillation as reason:
        peak = np.max(np.abs(tank[late]))
        print("startup: no oscillation,", reason)
        print(f"osc_amp_mv = {1e3 * peak:.3f}")
        return 0
    amplitude = fit.amplitude
    print(f"osc_amp_mv = {1e3 * amplitude:.3f}")
    print(f"freq_mhz = {fit.freq / 1e6:.4f}")

    # Time to 90 percent of final amplitude
    times, peaks = envelope(t, tank)
    reached = np.nonzero((peaks >= 0.9 * amplitude) & (times > ENABLE_S))[0]
    if len(reached) == 0:
        print("startup: envelope never reached 90 percent")
        return 1
    print(f"startup_ns = {1e9 * (times[reached[0]] - ENABLE_S):.3f}")

    # Supply power, enabled
    supply = run["v(vdd)"] + 0.5 * (-run["i(vsupply)"])
    power = np.mean(supply[late] * -run["i(vsupply)"][late])
    print(f"power_mw = {1e3 * power:.4f}")

    # Peak device voltages
    tail = run["v(xdut.xvco.tail)"]
    vdd = run["v(vdd)"]
    stress = {
        "pair_vds_max_v": max(np.max(run["v(tank_p)"] - tail), np.max(run["v(tank_n)"] - tail)),
        "pair_vgs_max_v": max(np.max(run["v(tank_n)"] - tail), np.max(run["v(tank_p)"] - tail)),
        "pair_vgd_max_v": np.max(np.abs(tank)),
        "follower_vds_max_v": max(np.max(vdd - run["v(xdut.out_p)"]), np.max(vdd - run["v(xdut.out_n)"])),
        "follower_vgs_max_v": max(np.max(run["v(tank_p)"] - run["v(xdut.out_p)"]),
                                  np.max(run["v(tank_n)"] - run["v(xdut.out_n)"])),
        "follower_out_min_v": min(np.min(run["v(xdut.out_p)"]), np.min(run["v(xdut.out_n)"])),
    }
    for name, value in stress.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
