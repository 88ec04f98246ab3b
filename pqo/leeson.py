"""Phase noise estimates"""

import math

BOLTZMANN = 1.380649e-23


def leeson_dbc_hz(f0, offset, q_loaded, power_w, noise_factor, temp_k=300.15):
    """Estimate of single-sideband phase noise by Leeson's equation, in dBc/Hz.

    L = 10 log10((2 F k T / P) (1 + (f0 / (2 Q offset))^2)), without the
    flicker corner. The result is an estimate, not a simulated figure. The
    noise factor F must be at least 1.
    """
    noise_factor = _positive(noise_factor, "noise_factor")
    if noise_factor < 1:
        raise ValueError(f"noise_factor must be at least 1, not {noise_factor}")
    return leeson_share_dbc_hz(f0, offset, q_loaded, power_w, noise_factor, temp_k)


def leeson_share_dbc_hz(f0, offset, q_loaded, power_w, share, temp_k=300.15):
    """Part of Leeson's estimate that one term of the noise factor gives, in dBc/Hz.

    The equation is linear in F, so the terms of F (tank 1, pair, tail)
    add as powers to the whole estimate.
    """
    f0 = _positive(f0, "f0")
    offset = _positive(offset, "offset")
    q_loaded = _positive(q_loaded, "q_loaded")
    power_w = _positive(power_w, "power_w")
    temp_k = _positive(temp_k, "temp_k")
    share = _positive(share, "share")
    floor = 2 * share * BOLTZMANN * temp_k / power_w
    return 10 * math.log10(floor * (1 + (f0 / (2 * q_loaded * offset)) ** 2))


def fm_noise_dbc_hz(kv_hz_per_v, vn_v_per_rthz, offset, sides=2):
    """Estimate of phase noise from white noise on the tuning nodes, in dBc/Hz.

    Each of `sides` nodes carries uncorrelated noise `vn_v_per_rthz`, which
    frequency-modulates the carrier through `kv_hz_per_v`. For narrow-band FM,
    L = S_f / (2 offset^2) with S_f = sides (kv vn)^2. The result is an
    estimate, not a simulated figure.
    """
    kv_hz_per_v = _positive(kv_hz_per_v, "kv_hz_per_v")
    vn_v_per_rthz = _positive(vn_v_per_rthz, "vn_v_per_rthz")
    offset = _positive(offset, "offset")
    if isinstance(sides, bool) or not isinstance(sides, int) or sides < 1:
        raise ValueError(f"sides must be a positive integer, not {sides!r}")
    return 10 * math.log10(sides * (kv_hz_per_v * vn_v_per_rthz) ** 2 / (2 * offset ** 2))


def rael_abidi_noise_factor(tail_a, r_tank_ohm, amplitude_v, gamma=1.0, gm_bias_s=0.0):
    """Noise factor of a cross-coupled LC oscillator with a tail current source.

    F = 1 + 4 gamma I R / (pi V0) + gamma (4/9) gm_bias R (Rael and Abidi,
    CICC 2000): the first term is the tank, the second the switching pair,
    the third the tail device's noise around twice the carrier. I is the
    tail current, R the differential parallel resistance of the tank, V0
    the differential peak amplitude and gm_bias the tail device's
    transconductance; gm_bias = 0 leaves the tail term out.
    """
    tail_a = _positive(tail_a, "tail_a")
    r_tank_ohm = _positive(r_tank_ohm, "r_tank_ohm")
    amplitude_v = _positive(amplitude_v, "amplitude_v")
    gamma = _positive(gamma, "gamma")
    gm_bias_s = float(gm_bias_s)
    if not math.isfinite(gm_bias_s) or gm_bias_s < 0:
        raise ValueError(f"gm_bias_s must be zero or positive, not {gm_bias_s}")
    pair = 4 * gamma * tail_a * r_tank_ohm / (math.pi * amplitude_v)
    tail = gamma * 4 / 9 * gm_bias_s * r_tank_ohm
    return 1 + pair + tail


def tail_noise_term(noise_a2_hz, r_tank_ohm, temp_k=300.15):
    """Noise factor term of a current noise at the tail node near twice the carrier.

    (4/9) R S / (4 k T), with S the single-sided density in A^2/Hz. For a
    tail device of noise 4 k T gamma gm this is Rael and Abidi's
    gamma (4/9) gm R. It counts any current that the tail node carries,
    so the limiter's injection device and the mirror legs each give one.
    """
    noise_a2_hz = float(noise_a2_hz)
    if not math.isfinite(noise_a2_hz) or noise_a2_hz < 0:
        raise ValueError(f"noise_a2_hz must be zero or positive, not {noise_a2_hz}")
    r_tank_ohm = _positive(r_tank_ohm, "r_tank_ohm")
    temp_k = _positive(temp_k, "temp_k")
    return 4 / 9 * r_tank_ohm * noise_a2_hz / (4 * BOLTZMANN * temp_k)


def tank_power_w(amplitude_v, r_tank_ohm):
    """Power lost in a tank of parallel resistance R at peak amplitude V0: V0^2 / (2 R)."""
    amplitude_v = _positive(amplitude_v, "amplitude_v")
    r_tank_ohm = _positive(r_tank_ohm, "r_tank_ohm")
    return amplitude_v ** 2 / (2 * r_tank_ohm)


def combine_dbc(*levels):
    """Power sum of uncorrelated noise levels given in dB."""
    if not levels:
        raise ValueError("no levels to combine")
    total = 0.0
    for level in levels:
        level = float(level)
        if not math.isfinite(level):
            raise ValueError(f"level is not finite: {level}")
        total += 10 ** (level / 10)
    return 10 * math.log10(total)


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value
