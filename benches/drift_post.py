"""Drift figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from pqo.raw import read_raw
from pqo.settle import cycle_mean
from pqo.sinefit import NoOscillation, fit_sine

ENABLE_S = 5e-9
WINDOW_S = 50e-9
BENCH_START_S = 235e-9
BENCH_STOP_S = 250e-9
MEAN_WINDOW_S = 10e-9
SETTLED_V = 1e-3
TAU_FROM_S = 50e-9
TAU_TO_S = 300e-9
FLOOR_V = 0.05


def main():
    # Read waveforms
    run = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "drift.raw"))
    t = run["time"]
    tank = run["v(tank_p)"] - run["v(tank_n)"]
    node_x = run["v(xdut.xvco.xcore.x_p)"]
    stop = t[-1]
    print("drift: read", len(t), "points up to", f"{stop * 1e9:.1f} ns")
    if stop < 8 * BENCH_STOP_S:
        print("drift: run is too short for a drift figure")
        return 1

    # Fit frequency in consecutive windows
    try:
        freqs = []
        for index in range(1, int(round(stop / WINDOW_S))):
            start = index * WINDOW_S
            fit = fit_sine(t, tank, floor=FLOOR_V, t_start=start,
                           t_stop=min(start + WINDOW_S, stop))
            freqs.append((start, fit.freq, fit.amplitude))
            print(f"drift: {start * 1e9:6.0f} ns to {(start + WINDOW_S) * 1e9:6.0f} ns "
                  f"{fit.freq / 1e6:.4f} MHz {fit.amplitude * 1e3:.1f} mV")
        # The fit window of the channels bench
        bench = fit_sine(t, tank, floor=FLOOR_V, t_start=BENCH_START_S, t_stop=BENCH_STOP_S).freq
    except NoOscillation as reason:
        print("drift: no oscillation,", reason)
        return 1
    final_freq, final_amplitude = freqs[-1][1], freqs[-1][2]
    print(f"osc_amp_mv = {1e3 * final_amplitude:.3f}")
    print(f"freq_bench_window_mhz = {bench / 1e6:.4f}")
    print(f"freq_2us_mhz = {final_freq / 1e6:.4f}")
    print(f"drift_pct = {100 * abs(bench - final_freq) / final_freq:.5f}")

    # Track the mean of node X
    rest = np.mean(node_x[t < ENABLE_S])
    centres, means = cycle_mean(t, node_x, final_freq, t[0], stop,
                                cycles=max(1, round(MEAN_WINDOW_S * final_freq)))
    final_x = means[-1]
    deviation = means - final_x
    after = centres > ENABLE_S + MEAN_WINDOW_S
    dip = deviation[after][np.argmax(np.abs(deviation[after]))]
    at_bench = np.mean(deviation[(centres > BENCH_START_S) & (centres < BENCH_STOP_S)])
    late = np.flatnonzero(np.abs(deviation) > SETTLED_V)
    settled = centres[late[-1] + 1] if len(late) else centres[0]

    # Fit the recovery time constant
    span = (centres > ENABLE_S + TAU_FROM_S) & (centres < ENABLE_S + TAU_TO_S)
    if np.any(np.sign(deviation[span]) != np.sign(dip)):
        print("drift: node X crosses its final value during the recovery, no time constant")
        return 1
    slope = np.polyfit(centres[span], np.log(np.abs(deviation[span])), 1)[0]

    print(f"x_rest_v = {rest:.4f}")
    print(f"x_final_v = {final_x:.4f}")
    print(f"x_shift_mv = {1e3 * (final_x - rest):.2f}")
    vdd = run["v(vdd)"]
    print(f"vdd_drop_mv = {1e3 * (np.mean(vdd[t < ENABLE_S]) - np.mean(vdd[t > stop - WINDOW_S])):.2f}")
    print(f"x_dip_mv = {1e3 * dip:.2f}")
    print(f"x_tau_ns = {-1e9 / slope:.1f}")
    print(f"x_offset_bench_window_mv = {1e3 * at_bench:.2f}")
    print(f"x_settle_1mv_ns = {1e9 * (settled - ENABLE_S):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
