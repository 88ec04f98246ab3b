"""Tail current after enable"""

import os
import sys

sys.path.insert(0, os.getcwd())
from pqo.enable import NotSettled, crossing_time, relative_error, settling_time
from pqo.raw import RawFileError, read_raw, vector

ENABLE_S = 5e-9
HOLD_S = 3e-6
SECOND_S = 3105e-9
STOP_S = 3400e-9
QUIET_AFTER_S = 100e-9
TOL = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Read the run and the final operating point
    try:
        run = read_raw(os.path.join(folder, "bias_enable.raw"))
        final_point = read_raw(os.path.join(folder, "bias_enable_op.raw"))
        t = run["time"]
        tail = vector(run, "i(vtail)")
        en = vector(run, "v(en)")
        bypass = vector(run, "v(xbias.bypass)")
        late = vector(run, "v(xbias.bypass_late)")
        final = float(vector(final_point, "i(vtail)")[0])
    except (RawFileError, KeyError) as error:
        print(f"bias_enable: cannot read the run ({error})")
        return 1
    if t[-1] < STOP_S * (1 - 1e-9):
        print(f"bias_enable: the run stopped at {t[-1] * 1e9:.1f} ns")
        return 1
    vdd = float(en[-1])
    print(f"bias_enable: read {len(t)} points, en high at {vdd:.3f} V")
    print(f"tail_final_ma = {1e3 * final:.4f}")

    try:
        # Settling after the first enable, and the largest error from 100 ns on
        settle = settling_time(t, tail, final, ENABLE_S, TOL, ENABLE_S + HOLD_S)
        error, when = relative_error(t, tail, final, ENABLE_S + QUIET_AFTER_S, ENABLE_S + HOLD_S)
        after, _ = relative_error(t, tail, final, ENABLE_S + settle, ENABLE_S + HOLD_S)
        print(f"tail_settle_ns = {1e9 * settle:.2f}")
        print(f"tail_error_pct_max = {100 * abs(error):.4f}")
        print(f"tail_error_after_settle_pct = {100 * abs(after):.4f}")
        print(f"bias_enable: largest error after {1e9 * QUIET_AFTER_S:.0f} ns, {100 * error:+.4f} %, "
              f"at {1e9 * (when - ENABLE_S):.1f} ns after en")

        # Times at which the two bypass switches open
        opened = crossing_time(t, bypass, 0.5 * vdd, ENABLE_S)
        opened_late = crossing_time(t, late, 0.5 * vdd, ENABLE_S)
        print(f"bypass_open_ns = {1e9 * (opened - ENABLE_S):.1f}")
        print(f"bypass_late_open_ns = {1e9 * (opened_late - ENABLE_S):.1f}")

        # Second enable, 100 ns after en fell
        settle2 = settling_time(t, tail, final, SECOND_S, TOL, STOP_S)
        print(f"tail_settle_second_ns = {1e9 * settle2:.2f}")
        rearmed = float(min(bypass[(t >= SECOND_S) & (t <= SECOND_S + 20e-9)]))
        print(f"bypass_second_min_v = {rearmed:.4f}")
    except NotSettled as reason:
        print(f"bias_enable: the tail current did not settle, {reason}")
        return 1
    except ValueError as reason:
        print(f"bias_enable: {reason}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
