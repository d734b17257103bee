"""Channel model tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.model import feedback_from_staircase, figures, krummenacher, open_krummenacher
from gamutpixel import model
from gamutpixel.errors import MeasurementError, WaveformError

CASES = Path(__file__).parent / "cases"
UT = model.thermal_voltage(27.0)


def linear_channel(capacitance, ikrum, n, depth, trip_fall, trip_rise):
    # constant feedback capacitance, sfo equal to out, instant response and comparator
    charge = np.array([1e3, 1e4, 1e5])
    swing = charge * model.ELECTRON / capacitance
    feedback = model.feedback_curve(charge, swing, swing)
    comparator = model.Comparator(trip_fall, trip_rise, 1e-13, 0.0, 1e-13, 0.0)
    discharge = model.Discharge(ikrum, n, UT)
    return model.Channel(feedback, np.ones(4), discharge, comparator, depth)


def tanh_tot(charge, capacitance, ikrum, n, depth, trip_rise):
    # C dV/dt = -(I/2) tanh(V/s) gives sinh(V/s) = sinh(V0/s) exp(-I t/(2 C s))
    width = 2 * n * UT
    start = charge * model.ELECTRON / capacitance
    end = depth - trip_rise
    return 2 * capacitance * width / ikrum * math.log(math.sinh(start / width) / math.sinh(end / width))


@pytest.mark.parametrize("charge", [2000.0, 10000.0, 25000.0])
def test_tot_follows_the_tanh_closed_form(charge):
    print(f"tanh discharge of {charge:.0f} e on 5 fF")
    channel = linear_channel(5e-15, 2.5e-9, 1.3, 0.025, 0.001, 0.009)
    pulse = channel.pulse(charge)
    expected = tanh_tot(charge, 5e-15, 2.5e-9, 1.3, 0.025, 0.009)
    assert pulse.rise < model.STEP
    assert pulse.tot == pytest.approx(expected, rel=2e-3)


def test_tot_scales_with_the_discharge_current():
    # twice the current halves the ToT in the closed form, and in the model
    slow = linear_channel(5e-15, 2.5e-9, 1.3, 0.025, 0.001, 0.009).pulse(10000.0)
    fast = linear_channel(5e-15, 5e-9, 1.3, 0.025, 0.001, 0.009).pulse(10000.0)
    assert slow.tot / fast.tot == pytest.approx(2.0, rel=2e-3)


def test_hysteresis_lengthens_the_pulse():
    # a release point higher above the trip point ends the pulse later
    narrow = linear_channel(5e-15, 2.5e-9, 1.3, 0.025, 0.001, 0.004).pulse(5000.0)
    wide = linear_channel(5e-15, 2.5e-9, 1.3, 0.025, 0.001, 0.012).pulse(5000.0)
    assert wide.tot > narrow.tot
    assert wide.tot == pytest.approx(tanh_tot(5000.0, 5e-15, 2.5e-9, 1.3, 0.025, 0.012), rel=2e-3)


def test_charge_below_threshold_gives_no_pulse():
    channel = linear_channel(5e-15, 2.5e-9, 1.3, 0.025, 0.001, 0.009)
    with pytest.raises(MeasurementError):
        channel.pulse(300.0)


def test_discharge_offset_takes_up_the_leakage():
    # with tanh(V0/(2 n UT)) = -Ileak/Ikrum the full-swing discharge is (Ikrum - Ileak)/2
    ikrum, leak = 2.5e-9, 0.2e-9
    offset = 2 * 1.3 * UT * math.atanh(-leak / ikrum)
    discharge = model.Discharge(ikrum, 1.3, UT, offset)
    assert discharge.current(0.0) == pytest.approx(0.0, abs=1e-18)
    assert discharge.current(1.0) == pytest.approx((ikrum - leak) / 2, rel=1e-6)


def test_krummenacher_fit_recovers_its_parameters():
    print("tanh fit of a made-up discharge")
    swing = np.linspace(0, 0.3, 300)
    width = 2 * 1.25 * UT
    discharge = 0.5 * 2.4e-9 * (np.tanh((swing - 0.004) / width) + math.tanh(0.004 / width))
    ikrum, n, offset, misfit = model.krummenacher_fit(swing, discharge, UT)
    assert ikrum == pytest.approx(2.4e-9, rel=1e-3)
    assert n == pytest.approx(1.25, rel=1e-3)
    assert offset == pytest.approx(0.004, abs=1e-4)
    assert misfit < 1e-12


def test_exponential_fit_recovers_made_up_coefficients():
    print("walk fit of a made-up exponential")
    tot = np.geomspace(0.18e-6, 3.6e-6, 48)
    lead = 20e-9 + 190e-9 * np.exp(-tot / 0.2e-6)
    offset, amplitude, scale, rms = model.exponential_fit(tot, lead)
    assert offset == pytest.approx(20e-9, rel=1e-4)
    assert amplitude == pytest.approx(190e-9, rel=1e-4)
    assert scale == pytest.approx(0.2e-6, rel=1e-4)
    assert rms < 1e-13


def test_exponential_fit_residual_of_a_known_wiggle():
    # a 1 ns square wave on top of the exponential leaves close to 1 ns rms
    tot = np.linspace(0.2e-6, 3.6e-6, 48)
    wiggle = 1e-9 * np.where(np.arange(48) % 2 == 0, 1.0, -1.0)
    lead = 20e-9 + 190e-9 * np.exp(-tot / 0.2e-6) + wiggle
    rms = model.exponential_fit(tot, lead)[3]
    assert rms == pytest.approx(1e-9, rel=0.05)


def test_adaptive_fit_recovers_cf_cadd_and_knee():
    out = np.linspace(0.01, 0.5, 40)
    charge = (4e-15 * out + 50e-15 * np.maximum(0.0, out - 0.24)) / model.ELECTRON
    cf, cadd, knee, misfit = model.adaptive_fit(charge, out)
    assert cf == pytest.approx(4e-15, rel=1e-2)
    assert cadd == pytest.approx(50e-15, rel=2e-2)
    assert knee == pytest.approx(0.24, abs=2e-3)


def test_delay_fit_recovers_lag_and_delay():
    print("comparator lag and delay from made-up steps")
    events = []
    for overdrive in (0.003, 0.006, 0.012, 0.025, 0.05):
        t = np.arange(0, 1e-6, 0.2e-9)
        u = np.where(t < 0.1e-6, 0.02, -overdrive)
        crossing = model.first_crossing(t, model.lowpass(t, u, 40e-9), 0.0, rising=False)
        events.append((t, u, crossing + 12e-9))
    lag, delay, misfit = model.delay_fit(events, 0.0, rising=False)
    assert lag == pytest.approx(40e-9, rel=2e-2)
    assert delay == pytest.approx(12e-9, abs=0.5e-9)


def test_noise_rms_of_a_flat_density():
    freq = np.linspace(0, 1e6, 101)
    assert model.rms_noise(freq, np.full(101, 1e-6)) == pytest.approx(1e-3, rel=1e-9)


def test_feedback_curve_refuses_a_falling_swing():
    with pytest.raises(MeasurementError):
        model.feedback_curve([1e3, 2e3, 3e3], [0.03, 0.02, 0.05], [0.03, 0.04, 0.05])


def test_feedback_curve_refuses_nan():
    with pytest.raises(MeasurementError):
        model.feedback_curve([1e3, 2e3, 3e3], [0.01, float("nan"), 0.03], [0.01, 0.02, 0.03])


def test_truncated_staircase_fails(tmp_path):
    shutil.copy(CASES / "model_charge_truncated.txt", tmp_path / "charge.txt")
    (tmp_path / "cinj.txt").write_text("2.0e-14\n")
    with pytest.raises(WaveformError):
        feedback_from_staircase(tmp_path)


def test_short_staircase_fails(tmp_path):
    # a whole file that ends before the staircase does
    shutil.copy(CASES / "model_charge_short.txt", tmp_path / "charge.txt")
    (tmp_path / "cinj.txt").write_text("2.0e-14\n")
    with pytest.raises(MeasurementError):
        feedback_from_staircase(tmp_path)


def test_garbled_krummenacher_ramp_fails(tmp_path):
    shutil.copy(CASES / "model_krum_garbled.txt", tmp_path / "krum_fine.txt")
    with pytest.raises(WaveformError):
        krummenacher(tmp_path, "fine", UT)


def test_garbled_log_figure_fails():
    with pytest.raises(MeasurementError):
        figures(CASES / "model_blocks_garbled.log")


def test_discharge_without_tail_follows_the_settled_curve():
    discharge = model.Discharge(2.5e-9, 1.3, UT, 0.004)
    t = np.linspace(0, 2e-6, 401)
    swing = 0.15 * np.sin(np.pi * t / 2e-6)
    assert discharge.follow(t, swing) == pytest.approx(discharge.current(swing), abs=1e-15)


def test_tail_lag_and_coupling_change_the_ramp_current():
    # the gate coupling adds C dV/dt once the pair is steered, and the tail lags near the rest
    t = np.linspace(0, 4e-6, 2001)
    swing = 0.3 * np.minimum(t, 4e-6 - t) / 2e-6
    settled = model.Discharge(2.5e-9, 1.3, UT)
    coupled = model.Discharge(2.5e-9, 1.3, UT, tail=5e-15, coupling=1e-15)
    steered = (swing > 0.25) & (t < 2e-6)
    extra = coupled.follow(t, swing)[steered] - settled.follow(t, swing)[steered]
    assert np.mean(extra) == pytest.approx(1e-15 * 0.15e6, rel=0.1)
    near = np.argmin(np.abs(swing[:1000] - 0.02))
    assert coupled.follow(t, swing)[near] < settled.current(swing[near])


def test_hold_drift_grows_with_the_withheld_charge():
    # a held full swing withholds about Ikrum/2 from the diode, so the discharge rises by hold Ikrum/2 t
    t = np.linspace(0, 4e-6, 801)
    swing = np.full(t.size, 0.4)
    discharge = model.Discharge(2.5e-9, 1.3, UT, hold=1e4).follow(t, swing)
    assert discharge[-1] - discharge[1] == pytest.approx(1e4 * 1.25e-9 * 4e-6, rel=0.02)


def test_tail_fit_recovers_tail_and_coupling():
    print("tail fit of a made-up ramp")
    t = np.arange(0, 4.2e-6, 5e-9)
    swing = 0.3 * np.clip(np.minimum(t - 0.1e-6, 4.1e-6 - t) / 2e-6, 0, None)
    truth = model.Discharge(2.4e-9, 1.2, UT, -0.002, 6e-15, 1e-15, 1.3e4)
    record = truth.follow(t, swing)
    start = model.Discharge(2.4e-9, 1.2, UT, -0.002, hold=1.3e4)
    fitted, misfit = model.tail_fit(start, t, swing, record)
    assert fitted.tail == pytest.approx(6e-15, rel=0.05)
    assert fitted.coupling == pytest.approx(1e-15, rel=0.05)
    assert misfit < 2e-12


def test_open_krummenacher_switches_the_tail_off_and_ties_the_gate_to_bl():
    text = open_krummenacher((CASES / "model_flat_krum.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["X0"][2] == "bl"
    assert lines["X1"][2] == "bl"
    assert lines["X2"][2] == "vss" and "as=0.136p" in lines["X2"]
    assert lines["X3"][2] == "ib_krum"
    assert lines["X4"][2] == "sfo"
    assert "gmodel_servo vss in model_servo vref 1u" in text


def test_open_krummenacher_refuses_a_netlist_without_the_flat_names():
    # a channel without the sfo-side pair device under its flat name
    with pytest.raises(MeasurementError):
        open_krummenacher((CASES / "flat_channel.spice").read_text())
