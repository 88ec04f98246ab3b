"""Start-up figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.envelope import NoStartup, startup_time
from pqo.raw import read_raw, vector
from pqo.sinefit import NoOscillation, fit_sine

ENABLE_S = 5e-9
WINDOW_S = 50e-9
FLOOR_V = 0.05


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
    try:
        delay = startup_time(t, tank, amplitude, ENABLE_S, fraction=0.9)
    except NoStartup as reason:
        print("startup: envelope never reached 90 percent,", reason)
        return 1
    print(f"startup_ns = {1e9 * delay:.3f}")

    # Supply power, enabled
    supply = run["v(vdd)"] + 0.5 * (-run["i(vsupply)"])
    power = np.mean(supply[late] * -run["i(vsupply)"][late])
    print(f"power_mw = {1e3 * power:.4f}")

    # Peak device voltages
    tail = vector(run, "v(xdut.xvco.tail)")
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
