"""Tests of the loop-gain reader"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pqo.loopgain import (LoopGainError, Margin, MissingTone, NoCrossover, double_injection,
                          envelope_tones, injection_loop_gain, least_margin, phase_margin,
                          read_injection, tone_phasors)
from pqo.raw import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"

# Two-pole loop with a pole at the injection node, as at lim_det
G_DIODE = 65e-6
C_NODE = 0.2e-12
A_ZERO = 8.0
F_ENVELOPE = 20e6
TONES = np.array([1, 3, 7, 13, 19, 29, 39]) * 5e6
TONE_A = 0.2e-6
WINDOW = (60e-9, 260e-9)
CARRIER = 1.1e9


def true_loop_gain(freq):
    """T of the two-pole loop: envelope pole times the node pole of diode and gate."""
    forward = A_ZERO / (1 + 1j * freq / F_ENVELOPE)
    return forward * G_DIODE / (G_DIODE + 2j * np.pi * freq * C_NODE)


def uneven_time(seed, stop=WINDOW[1], mean_step=10e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - mean_step], stop)


def two_pole_signals(seed=3, drop=None, drop_injected=None):
    """Injected, returned and diode-leg currents of the two-pole loop in steady state.

    The returned current carries what a detector current carries besides the tones: a mean, a
    settling drift, pulses at twice the carrier and some carrier, and noise. drop and
    drop_injected leave one tone out of the returned or the injected current.
    """
    rng = np.random.default_rng(seed)
    time = uneven_time(seed)
    injected = np.zeros_like(time)
    returned = -8e-6 + 0.3e-6 * np.exp(-time / 50e-9)
    diode = 8e-6 + np.zeros_like(time)
    for k, freq in enumerate(TONES):
        sent = TONE_A * np.exp(1j * rng.uniform(0, 2 * np.pi))
        forward = A_ZERO / (1 + 1j * freq / F_ENVELOPE)
        node = sent / (G_DIODE * (1 + forward) + 2j * np.pi * freq * C_NODE)
        back = -forward * G_DIODE * node
        spin = np.exp(2j * np.pi * freq * time)
        if k != drop_injected:
            injected += np.real(sent * spin)
        diode += np.real(G_DIODE * node * spin)
        if k != drop:
            returned += np.real(back * spin)
    pulses = np.abs(np.cos(2 * np.pi * CARRIER * time)) ** 8
    returned += -20e-6 * (pulses - pulses.mean()) + 2e-6 * np.cos(2 * np.pi * CARRIER * time)
    returned += rng.normal(0.0, 5e-9, time.size)
    return time, injected, returned, diode


# Tone fitting

def test_phasor_of_a_known_tone():
    time = uneven_time(5)
    signal = 1.0 + 0.5 * np.cos(2 * np.pi * 15e6 * (time - WINDOW[0]) + np.radians(30))
    signal += 0.2 * np.cos(2 * np.pi * 35e6 * time)
    phasors = tone_phasors(time, signal, [15e6, 35e6], *WINDOW)
    assert abs(phasors[0]) == pytest.approx(0.5, rel=1e-3)
    assert np.degrees(np.angle(phasors[0])) == pytest.approx(30, abs=0.1)
    assert abs(phasors[1]) == pytest.approx(0.2, rel=1e-3)


def test_two_pole_loop_recovered_at_every_tone():
    time, injected, returned, _ = two_pole_signals()
    measured = injection_loop_gain(time, injected, returned, TONES, *WINDOW, carrier_hz=CARRIER)
    expected = true_loop_gain(TONES)
    level_error = measured.magnitude_db - 20 * np.log10(np.abs(expected))
    phase_error = np.degrees(np.angle(measured.gain / expected))
    for freq, level, phase in zip(TONES, level_error, phase_error):
        print(f"{freq / 1e6:5.0f} MHz: {level:+.3f} dB, {phase:+.2f} deg")
    assert np.max(np.abs(level_error)) < 0.5
    assert np.max(np.abs(phase_error)) < 2.0


def test_diode_leg_ratio_misses_the_node_pole():
    time, injected, returned, diode = two_pole_signals()
    back = tone_phasors(time, returned, TONES, *WINDOW, carrier_hz=CARRIER)
    leg = tone_phasors(time, diode, TONES, *WINDOW, carrier_hz=CARRIER)
    naive = -back / leg
    expected = true_loop_gain(TONES)
    level_error = 20 * np.log10(np.abs(naive / expected))
    phase_error = np.degrees(np.angle(naive / expected))
    print(f"diode-leg ratio off by up to {level_error.max():.2f} dB and {phase_error.max():.1f} deg")
    assert level_error.max() > 3.0
    assert phase_error.max() > 30.0


def test_margin_from_the_tones_near_the_true_margin():
    time, injected, returned, _ = two_pole_signals()
    measured = injection_loop_gain(time, injected, returned, TONES, *WINDOW, carrier_hz=CARRIER)
    dense = np.geomspace(1e6, 1e9, 3001)
    truth = phase_margin(dense, true_loop_gain(dense))
    found = measured.margin()
    print(f"margin {found.phase_margin_deg:.2f} deg at {found.crossover_hz / 1e6:.2f} MHz, "
          f"true {truth.phase_margin_deg:.2f} deg at {truth.crossover_hz / 1e6:.2f} MHz")
    assert truth.phase_margin_deg == pytest.approx(45.5, abs=1.0)
    assert found.phase_margin_deg == pytest.approx(truth.phase_margin_deg, abs=3.0)
    assert found.crossover_hz == pytest.approx(truth.crossover_hz, rel=0.05)


def test_missing_tone_in_the_returned_current_raises():
    time, injected, returned, _ = two_pole_signals(drop=3)
    with pytest.raises(MissingTone, match="65 MHz.*returned"):
        injection_loop_gain(time, injected, returned, TONES, *WINDOW, carrier_hz=CARRIER)


def test_missing_tone_in_the_injected_current_raises():
    time, injected, returned, _ = two_pole_signals(drop_injected=0)
    with pytest.raises(MissingTone, match="5 MHz.*injected"):
        injection_loop_gain(time, injected, returned, TONES, *WINDOW, carrier_hz=CARRIER)


def test_window_of_part_cycles_raises():
    time, injected, returned, _ = two_pole_signals()
    with pytest.raises(LoopGainError, match="whole"):
        injection_loop_gain(time, injected, returned, TONES, WINDOW[0], WINDOW[1] - 10e-9)
    with pytest.raises(LoopGainError, match="whole"):
        injection_loop_gain(time, injected, returned, [12e6, 35e6], *WINDOW)


def test_window_outside_the_data_raises():
    time, injected, returned, _ = two_pole_signals()
    with pytest.raises(LoopGainError, match="not inside"):
        injection_loop_gain(time[time < 200e-9], injected[time < 200e-9],
                            returned[time < 200e-9], TONES, *WINDOW)


def test_envelope_move_of_a_modulated_carrier():
    time = uneven_time(9)
    envelope = 1.0 + 0.004 * np.cos(2 * np.pi * 5e6 * time) + 0.006 * np.cos(2 * np.pi * 35e6 * time)
    carrier = envelope * np.cos(2 * np.pi * CARRIER * time)
    mean, move = envelope_tones(time, carrier, TONES, *WINDOW, CARRIER)
    assert mean == pytest.approx(1.0, rel=1e-3)
    assert move == pytest.approx(0.010, rel=0.05)


# Margins and the sign convention

def test_integrator_has_90_degrees():
    freq = np.geomspace(1e6, 1e9, 61)
    margin = phase_margin(freq, 30e6 / (1j * freq))
    assert margin.crossover_hz == pytest.approx(30e6, rel=1e-6)
    assert margin.phase_margin_deg == pytest.approx(90.0, abs=1e-6)


def test_two_pole_margin_matches_the_formula():
    freq = np.geomspace(1e5, 1e10, 2001)
    gain = true_loop_gain(freq)
    margin = phase_margin(freq, gain)
    crossing = margin.crossover_hz
    expected = 180 - np.degrees(np.arctan(crossing / F_ENVELOPE)
                                + np.arctan(2 * np.pi * crossing * C_NODE / G_DIODE))
    assert abs(true_loop_gain(crossing)) == pytest.approx(1.0, abs=2e-3)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.1)


def test_phase_is_unwrapped_past_180_degrees():
    freq = np.geomspace(1e5, 1e10, 501)
    gain = 1e3 / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e6) / (1 + 1j * freq / 3e6)
    margin = phase_margin(freq, gain)
    assert margin.phase_margin_deg < 0


def test_reversed_sense_raises():
    time, injected, returned, _ = two_pole_signals()
    reversed_ = injection_loop_gain(time, injected, -returned, TONES, *WINDOW, carrier_hz=CARRIER)
    with pytest.raises(LoopGainError, match="does not oppose"):
        reversed_.margin()


def test_no_crossover_raises_both_ways():
    freq = np.geomspace(5e6, 200e6, 7)
    with pytest.raises(NoCrossover) as below:
        phase_margin(freq, 0.8 / (1 + 1j * freq / 50e6))
    assert not below.value.above
    with pytest.raises(NoCrossover) as above:
        phase_margin(freq, 80 / (1 + 1j * freq / 50e6))
    assert above.value.above


def test_least_margin_in_both_orders():
    wide = Margin(40e6, 62.0, 1)
    narrow = Margin(90e6, 38.5, 1)
    assert least_margin({"helper": narrow, "limiter": wide}) == ("helper", narrow)
    assert least_margin({"limiter": wide, "helper": narrow}) == ("helper", narrow)
    assert least_margin([("a", wide), ("b", narrow), ("c", wide)])[0] == "b"
    with pytest.raises(LoopGainError):
        least_margin({})


def test_double_injection_of_a_finite_break():
    freq = np.geomspace(1e6, 1e10, 201)
    s = 2j * np.pi * freq
    gm = 20e-3 / (1 + freq / 100e6 * 1j)
    y_drive = 1 / 2e3 + s * 0.5e-12
    y_load = 1 / 1e3 + s * 1e-12
    expected = gm / (y_drive + y_load)

    # Voltage run: 1 V in series
    v_forward = y_drive / (gm + y_drive + y_load)
    v_return = v_forward - 1

    # Current run: 1 A into the node
    node = 1 / (gm + y_drive + y_load)
    i_return = -(gm + y_drive) * node
    found = double_injection(v_forward, v_return, 1 + i_return, i_return)
    assert np.max(np.abs(found / expected - 1)) < 1e-9


# Ideal netlists in ngspice

def run_ngspice(name, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the reader cannot be checked against it")
    shutil.copy(CASES / name, folder / name)
    print(f"running ngspice on {name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=60, check=False)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ngspice_loop_with_a_node_pole(tmp_path):
    run_ngspice("loop_node_pole.cir", tmp_path)
    time, injected, returned, diode = read_injection(tmp_path / "loop_node_pole.raw", "i(vtone)",
                                                     "i(vreturn)", ["i(vdiode)"])
    measured = injection_loop_gain(time, injected, returned, TONES, *WINDOW)

    # The diode leg carries less than the node's load once the gate takes its share
    leg = tone_phasors(time, diode, TONES, *WINDOW)
    load = tone_phasors(time, injected + returned, TONES, *WINDOW)
    assert np.all(np.abs(leg) < np.abs(load))
    g_diode = 1 / 15.3846e3
    expected = A_ZERO / (1 + 1j * TONES / F_ENVELOPE) * g_diode / (g_diode + 2j * np.pi * TONES * C_NODE)
    assert np.max(np.abs(measured.magnitude_db - 20 * np.log10(np.abs(expected)))) < 0.05
    assert np.max(np.abs(np.degrees(np.angle(measured.gain / expected)))) < 0.2


def test_ngspice_double_injection(tmp_path):
    run_ngspice("loop_double_injection.cir", tmp_path)
    voltage = read_raw(tmp_path / "loop_voltage.raw")
    current = read_raw(tmp_path / "loop_current.raw")
    freq = voltage["frequency"]

    # The probe's current flows from x through the source to y, out of the node
    i_return = -current["i(vprobe)"]
    found = double_injection(voltage["v(x)"], voltage["v(y)"], 1 + i_return, i_return)
    s = 2j * np.pi * freq
    expected = 20e-3 / (1 + freq / 100e6 * 1j) / (1 / 2e3 + s * 0.5e-12 + 1 / 1e3 + s * 1e-12)
    assert np.max(np.abs(found / expected - 1)) < 1e-3
    margin = phase_margin(freq, found)
    assert margin.phase_margin_deg == pytest.approx(phase_margin(freq, expected).phase_margin_deg,
                                                    abs=0.05)


def test_truncated_raw_file_raises():
    with pytest.raises(RawFileError, match="truncated"):
        read_injection(CASES / "truncated_values.raw", "v(out)", "v(out)")


def test_missing_vector_raises(tmp_path):
    run_ngspice("loop_node_pole.cir", tmp_path)
    with pytest.raises(RawFileError, match="i\\(vsense\\)"):
        read_injection(tmp_path / "loop_node_pole.raw", "i(vtone)", ["i(vreturn)", "i(vsense)"])
