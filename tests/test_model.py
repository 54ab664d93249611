# ==============================================================================
# test_model.py    Known answers for the channel model and its bench
# ==============================================================================

import math
import os
import shutil
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench           # noqa: E402
import stirail_model   # noqa: E402

from common import MeasureError          # noqa: E402
from stirail_model import Channel, ModelError   # noqa: E402

BETA    = 1 / 21
VREF    = 1.5
VDD     = 3.3
FAR     = 1e15


# ------------------------------------------------------------------------------
# Channel from synthetic block results
# ------------------------------------------------------------------------------

def sweep(gm_low, gm_mid, gm_high):
    """gm against op-amp common mode: gm_low at the bottom, gm_mid in the middle, gm_high at the top."""
    low = VREF * BETA
    high = VDD * (1 - BETA) + VREF * BETA
    middle = (VDD / 2) * (1 - BETA) + VREF * BETA
    return [low, middle, high], [gm_low, gm_mid, gm_high]


def channel(gm_low=15e-6, gm_mid=15e-6, gm_high=15e-6, crossover_hz=200e3, a0=1e6, gm2=1.0,
            c_out=1e-12):
    """A channel whose loop crosses at crossover_hz, with the output pole far away by default."""
    vcm, gm = sweep(gm_low, gm_mid, gm_high)
    return Channel(vcm, gm, gm_mid, crossover_hz, 1 / BETA, a0, gm2, 1e5, c_out, BETA, BETA, VREF)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_single_pole_bandwidth_in_closed_form():
    a0, p1 = 1e4, 2 * math.pi * 100.0
    expected = p1 * (1 + BETA * a0) / (2 * math.pi)
    found = stirail_model.bandwidth_hz(BETA, a0, p1, FAR)
    assert found == pytest.approx(expected, rel=1e-4)


def test_closed_loop_gain_is_twenty_at_dc():
    gain = stirail_model.closed_loop_gain(0, BETA, 1e12, 1.0, FAR)
    assert abs(gain) == pytest.approx(20, rel=1e-6)


def test_gain_bandwidth_inverts_a_single_pole():
    a0, p1 = 1e5, 2 * math.pi * 40.0
    frequency = 190e3
    omega = 2 * math.pi * frequency
    magnitude = a0 / math.sqrt(1 + (omega / p1) ** 2)
    assert stirail_model.gain_bandwidth(frequency, magnitude, a0, FAR) == pytest.approx(a0 * p1, rel=1e-9)


def test_output_pole_lowers_the_gain_bandwidth_read():
    # the same |A| read with a near p2 means a larger A0 p1 behind it
    far = stirail_model.gain_bandwidth(1e6, 4.0, 1e5, FAR)
    near = stirail_model.gain_bandwidth(1e6, 4.0, 1e5, 2 * math.pi * 1e6)
    assert near == pytest.approx(far * math.sqrt(2), rel=1e-6)


def test_bandwidth_follows_the_loop_crossover():
    assert channel().bandwidth_hz(VDD / 2) == pytest.approx(200e3, rel=0.01)


def test_miller_capacitance_scaled_moves_bandwidth_inversely():
    base = channel(gm2=1e-3, c_out=12e-12)
    bigger = base.scaled(cc=1.1)
    for vcm in (0.0, VDD / 2, VDD):
        assert bigger.bandwidth_hz(vcm) == pytest.approx(base.bandwidth_hz(vcm) / 1.1, rel=0.01)


def test_simulated_crossover_sets_the_capacitance():
    # A 1.1 times larger Cc in the netlist moves the simulated crossover down by 1.1.
    base = channel(gm2=1e-3, c_out=12e-12)
    slower = channel(gm2=1e-3, c_out=12e-12, crossover_hz=200e3 / 1.1)
    assert slower.cc == pytest.approx(1.1 * base.cc, rel=0.01)
    assert slower.bandwidth_hz(VDD / 2) == pytest.approx(base.bandwidth_hz(VDD / 2) / 1.1, rel=0.01)


def test_gm_against_common_mode_sets_the_ratios():
    model = channel(gm_low=30e-6, gm_mid=15e-6, gm_high=7.5e-6)
    middle = model.bandwidth_hz(VDD / 2)
    assert model.bandwidth_hz(0.0) / middle == pytest.approx(2.0, rel=0.01)
    assert model.bandwidth_hz(VDD) / middle == pytest.approx(0.5, rel=0.01)


def test_common_mode_maps_through_the_network():
    assert stirail_model.amp_common_mode(0.0, VREF, BETA) == pytest.approx(VREF / 21)
    assert stirail_model.amp_common_mode(3.6, VREF, BETA) == pytest.approx((20 * 3.6 + VREF) / 21)


def test_gm_sweep_with_a_negative_gm_fails():
    vcm, gm = sweep(15e-6, -15e-6, 15e-6)
    with pytest.raises(ModelError):
        stirail_model.input_gm(vcm[1], vcm, gm)


def test_gm_sweep_out_of_order_fails():
    vcm, gm = sweep(15e-6, 15e-6, 15e-6)
    with pytest.raises(ModelError):
        stirail_model.input_gm(vcm[1], list(reversed(vcm)), gm)


def test_common_mode_outside_the_sweep_fails():
    vcm, gm = sweep(15e-6, 15e-6, 15e-6)
    with pytest.raises(ModelError):
        stirail_model.input_gm(vcm[-1] + 0.01, vcm, gm)


def test_dead_stage_fails():
    with pytest.raises(ModelError):
        channel(gm2=0.0)


def test_gain_error_from_a0():
    assert stirail_model.gain_error(BETA, 21e3) == pytest.approx(-1 / 1001)
    assert channel(a0=21e3).gain_error(VDD / 2) == pytest.approx(-1 / 1001, rel=1e-6)


def test_gain_error_follows_gm():
    # A0 is gm r_o1 gm2 r_out, so half the gm at the bottom doubles the error there.
    model = channel(gm_low=7.5e-6, a0=21e3)
    assert model.gain_error(0.0) == pytest.approx(-1 / 501, rel=1e-3)


def test_input_offset_known_answer():
    found = stirail_model.input_offset(1e-3, 2.1e-3, 3.6, VREF)
    assert found == pytest.approx(1.05e-3 + 2.1e-3 * 2.1 / 21)
    below = stirail_model.input_offset(1e-3, 2.1e-3, 0.0, VREF)
    assert below == pytest.approx(1.05e-3 - 2.1e-3 * 1.5 / 21)


def test_ratio_mismatch_sigma():
    assert stirail_model.ratio_mismatch_sigma(0.01, 20) == pytest.approx(math.sqrt(2) * 0.01 * math.sqrt(1.05))


def test_settling_known_answer():
    # 8 V/us against 0.8 V x 2 pi 200 kHz = 1.0 V/us: no slewing
    found = stirail_model.settling_time(1e-6, -0.8, 8e6, 200e3, 0.023)
    assert found == pytest.approx(1e-6 + math.log(0.8 / 0.023) / (2 * math.pi * 200e3))


def test_settling_slews_down_to_the_knee():
    # 0.5 V/us at 200 kHz: the knee lies at 0.5e6/(2 pi 200e3) = 0.3979 V
    omega = 2 * math.pi * 200e3
    knee = 0.5e6 / omega
    found = stirail_model.settling_time(1e-6, 0.8, 0.5e6, 200e3, 0.023)
    assert knee == pytest.approx(0.3979, abs=1e-4)
    assert found == pytest.approx(1e-6 + (0.8 - knee) / 0.5e6 + math.log(knee / 0.023) / omega)
    assert found == pytest.approx(1e-6 + 0.804e-6 + 2.270e-6, abs=0.002e-6)


def test_settling_inside_the_band_is_the_start_alone():
    found = stirail_model.settling_time(1e-6, 0.02, 8e6, 200e3, 0.023)
    assert found == pytest.approx(1e-6)


def test_settling_with_double_slew_halves_the_slew_term():
    slow = stirail_model.settling_time(0.0, 0.8, 4e6, 1e12, 0.023)
    fast = stirail_model.settling_time(0.0, 0.8, 8e6, 1e12, 0.023)
    assert slow == pytest.approx(0.2e-6, rel=1e-5)
    assert fast == pytest.approx(slow / 2, rel=1e-5)


def test_settling_below_the_knee_ignores_the_slew_rate():
    slow = stirail_model.settling_time(0.0, 0.8, 8e6, 200e3, 0.023)
    fast = stirail_model.settling_time(0.0, 0.8, 16e6, 200e3, 0.023)
    assert fast == slow


def linear(error, bandwidth=213e3, band=0.023):
    return math.log(abs(error) / band) / (2 * math.pi * bandwidth)


def test_enable_settling_from_the_release_level():
    # 4 uA into 5.5 pF slews at 0.727 V/us, knee 0.727e6/(2 pi 213e3) = 0.5434 V
    step = 2.3 - 1.63
    rate = 4e-6 / 5.5e-12
    knee = rate / (2 * math.pi * 213e3)
    expected = 2e-6 + (step - knee) / rate + linear(knee)
    found = stirail_model.enable_settling(2e-6, 1.63, 2.3, 4e-6, 1e-6, 5.5e-12, 213e3)
    assert knee == pytest.approx(0.5434, abs=1e-4)
    assert found == pytest.approx(expected, rel=1e-9)


def test_enable_settling_without_slewing_at_the_drawn_rate():
    # 4 uA into 0.55 pF, 7.3 V/us, lies far above 0.67 V x 2 pi 213 kHz
    found = stirail_model.enable_settling(2e-6, 1.63, 2.3, 4e-6, 1e-6, 0.55e-12, 213e3)
    assert found == pytest.approx(2e-6 + linear(2.3 - 1.63), rel=1e-9)


def test_enable_settling_of_a_fall_uses_the_pull_current():
    # 1 uA into 5.5 pF slews at 0.182 V/us, knee 0.1359 V, and a band of 1% of 0.7 V
    step = 0.7 - 1.63
    rate = 1e-6 / 5.5e-12
    knee = rate / (2 * math.pi * 213e3)
    found = stirail_model.enable_settling(2e-6, 1.63, 0.7, 4e-6, 1e-6, 5.5e-12, 213e3)
    expected = 2e-6 + (abs(step) - knee) / rate + linear(knee, band=0.007)
    assert found == pytest.approx(expected, rel=1e-9)
    rise = stirail_model.enable_settling(2e-6, 1.63, 0.7, 1e-6, 4e-6, 5.5e-12, 213e3)
    assert rise < found - 2e-6


def lag_degrees(frequency, *poles):
    omega = 2 * math.pi * frequency
    return math.degrees(sum(math.atan(omega / pole) for pole in poles))


def test_channel_from_parameters():
    vcm, gm = sweep(15e-6, 15e-6, 15e-6)
    reference = channel()
    lag = lag_degrees(200e3, reference.gbw_mid / 1e6, reference.p2)
    parameters = {"sweep_vcm": vcm, "sweep_gm": gm, "gm_mid": 15e-6, "crossover_hz": 200e3,
                  "crossover_gain": 21.0, "crossover_lag": lag, "a0_mid": 1e6, "gm2": 1.0,
                  "r_out": 1e5, "c_out": 1e-12, "beta": BETA, "beta_plus": BETA, "vref": VREF}
    assert Channel.from_parameters(parameters).bandwidth_hz(VDD / 2) == pytest.approx(
        reference.bandwidth_hz(VDD / 2), rel=1e-6)


# ------------------------------------------------------------------------------
# Second pole from the phase at the crossover
# ------------------------------------------------------------------------------

def test_excess_pole_known_answer():
    p1, p2 = 2 * math.pi * 40.0, 2 * math.pi * 5e6
    lag = lag_degrees(250e3, p1, p2)
    assert stirail_model.excess_pole(250e3, lag, p1) == pytest.approx(p2, rel=1e-9)
    # one more degree of lag brings p2 down to about 1.95 MHz
    assert stirail_model.excess_pole(250e3, lag + 1, p1) == pytest.approx(
        2 * math.pi * 250e3 / math.tan(math.atan(0.05) + math.radians(1)), rel=1e-9)


def test_excess_pole_needs_lag_beyond_the_main_pole():
    p1 = 2 * math.pi * 40.0
    with pytest.raises(ModelError):
        stirail_model.excess_pole(250e3, lag_degrees(250e3, p1) - 0.01, p1)
    with pytest.raises(ModelError):
        stirail_model.excess_pole(250e3, 185.0, p1)


def test_phase_lag_sets_p2_and_raises_the_bandwidth():
    # The same crossover with twice the lag beyond 90 deg halves p2 near the
    # crossover, and the closed loop peaks to a wider bandwidth.
    vcm, gm = sweep(15e-6, 15e-6, 15e-6)
    far = Channel(vcm, gm, 15e-6, 200e3, 1 / BETA, 1e6, 1.0, 1e5, 1e-12, BETA, BETA, VREF)
    found = []
    for excess in (3.0, 6.0):
        model = Channel(vcm, gm, 15e-6, 200e3, 1 / BETA, 1e6, 1.0, 1e5, 1e-12, BETA, BETA, VREF,
                        crossover_lag=90.0 + excess)
        assert model.p2 == pytest.approx(2 * math.pi * 200e3 / math.tan(math.radians(excess)), rel=0.01)
        found.append(model.bandwidth_hz(VDD / 2))
    assert found[0] > far.bandwidth_hz(VDD / 2)
    assert found[1] > found[0]


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def open_loop_files(folder, a0=1e5, pole_hz=40.0, out=1.5, second_hz=None):
    write(folder, "openloop_op.dat",
          " ref_source v(ref_source) v(out) v(xamp.o1) ib\n"
          f" 1.5 1.5 {out} 1.6 2.4e-6\n")
    lines = [" frequency v(out) v(out)"]
    for index in range(0, 121):
        frequency = 10 ** (-3 + index * 0.1)
        value = a0 / complex(1, frequency / pole_hz)
        if second_hz:
            value /= complex(1, frequency / second_hz)
        lines.append(f" {frequency:.9e} {value.real:.9e} {value.imag:.9e}")
    write(folder, "openloop.dat", "\n".join(lines) + "\n")


def test_open_loop_crossover_known_answer(tmp_path):
    open_loop_files(tmp_path)
    a0, crossover, gain, lag = bench.open_loop(str(tmp_path), BETA)
    assert a0 == pytest.approx(1e5, rel=1e-6)
    assert gain == pytest.approx(21)
    assert crossover == pytest.approx(40.0 * math.sqrt((1e5 / 21) ** 2 - 1), rel=0.01)
    assert lag == pytest.approx(lag_degrees(crossover, 2 * math.pi * 40.0), abs=0.01)


def test_open_loop_phase_lag_of_two_poles(tmp_path):
    open_loop_files(tmp_path, second_hz=2e6)
    _, crossover, _, lag = bench.open_loop(str(tmp_path), BETA)
    expected = lag_degrees(crossover, 2 * math.pi * 40.0, 2 * math.pi * 2e6)
    assert lag == pytest.approx(expected, abs=0.05)
    assert lag - 90 == pytest.approx(math.degrees(math.atan(crossover / 2e6)), abs=0.05)


def test_open_loop_with_out_off_ref_fails(tmp_path):
    open_loop_files(tmp_path, out=0.2)
    with pytest.raises(MeasureError):
        bench.open_loop(str(tmp_path), BETA)


def test_open_loop_missing_file_fails(tmp_path):
    open_loop_files(tmp_path)
    os.remove(os.path.join(tmp_path, "openloop.dat"))
    with pytest.raises(MeasureError, match="missing"):
        bench.open_loop(str(tmp_path), BETA)


def test_open_loop_garbled_file_fails(tmp_path):
    open_loop_files(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled_table.dat"), os.path.join(tmp_path, "openloop.dat"))
    with pytest.raises(MeasureError):
        bench.open_loop(str(tmp_path), BETA)


def test_slew_currents_in_order(tmp_path):
    write(tmp_path, "slew.dat", "push -3.9e-06\npull 5.1e-06\n")
    assert bench.slew_current(str(tmp_path)) == pytest.approx((3.9e-6, 5.1e-6))
    write(tmp_path, "slew.dat", "push -5.1e-06\npull 3.9e-06\n")
    assert bench.slew_current(str(tmp_path)) == pytest.approx((5.1e-6, 3.9e-6))


def test_slew_garbled_fails(tmp_path):
    write(tmp_path, "slew.dat", "push -3.9e-06\npull nonsense\n")
    with pytest.raises(MeasureError):
        bench.slew_current(str(tmp_path))
    write(tmp_path, "slew.dat", "pull 3.9e-06\n")
    with pytest.raises(MeasureError):
        bench.slew_current(str(tmp_path))


def test_dead_gm_sweep_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "gm_dead.dat"), os.path.join(tmp_path, "gm.dat"))
    with pytest.raises(MeasureError):
        bench.gm_sweep(str(tmp_path))


def start_file(folder, release_us=3.0, bias_us=2.0):
    lines = [" time v(en_drive) v(out_mid) v(xch_mid.xdut.xamp.xout.release) ib"]
    for index in range(0, 201):
        time = index * 0.1e-6
        drive = 3.3 if time >= 5e-6 else 0.0
        release = 3.3 if time >= 5e-6 + release_us * 1e-6 else 0.0
        current = 2.4e-6 * min(1.0, max(0.0, (time - 5e-6) / (bias_us * 1e-6)))
        out = 1.65 if time < 5e-6 + release_us * 1e-6 else 2.3
        lines.append(f" {time:.6e} {drive} {out} {release} {current:.6e}")
    write(folder, "start.dat", "\n".join(lines) + "\n")


def test_start_takes_the_later_of_bias_and_release(tmp_path):
    start_file(tmp_path, release_us=3.0, bias_us=2.0)
    t_start, _, final = bench.start(str(tmp_path))
    assert t_start == pytest.approx(3.0e-6, abs=0.1e-6)
    assert final == pytest.approx(2.3)
    start_file(tmp_path, release_us=1.0, bias_us=4.0)
    t_start, _, _ = bench.start(str(tmp_path))
    assert t_start == pytest.approx(0.9 * 4.0e-6, abs=0.1e-6)


def test_log_with_an_error_fails(tmp_path):
    write(tmp_path, "run.log", "Circuit: test\nError: no such vector out\n")
    with pytest.raises(MeasureError):
        bench.check_log("run", os.path.join(tmp_path, "run.log"))
    write(tmp_path, "run.log", "Circuit: test\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(MeasureError):
        bench.check_log("run", os.path.join(tmp_path, "run.log"))


def test_error_against_a_dead_channel_is_full():
    assert bench.error_pct(200.0, 0.0) == 100.0
    assert bench.error_pct(200.0, 220.0) == pytest.approx(100 * (1 - 200 / 220))
    assert bench.error_pct(220.0, 200.0) == pytest.approx(10.0)
