"""Tests of benches/emmtone_meas.py: signals with known answers, tight enough to
catch a factor of 2 or a swapped sign or edge; unequal values in both orders where
a worst is picked; missing or garbled inputs, which must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import emmtone_meas as m  # noqa: E402


def uneven_time(t_end, n, seed=3):
    """Non-uniform, monotonic time points like a simulator's."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.5, 1.5, n)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t * t_end / t[-1]


# ---------------------------------------------------------------- TONES
def test_tone_amplitude_known_sine():
    t = uneven_time(2e-6, 40000)
    x = 0.3 * np.sin(2 * math.pi * 10e6 * t + 0.4) + 0.05 * np.sin(2 * math.pi * 25e6 * t)
    assert m.tone_amplitude(t, x, 10e6, 0.5e-6, 1.5e-6) == pytest.approx(0.3, rel=2e-3)
    assert m.tone_amplitude(t, x, 25e6, 0.5e-6, 1.5e-6) == pytest.approx(0.05, rel=5e-3)


def test_tone_amplitude_refuses_incoherent_or_outside_window():
    t = uneven_time(2e-6, 4000)
    x = np.sin(2 * math.pi * 10e6 * t)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, x, 10e6, 0.5e-6, 1.55e-6)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, x, 10e6, 1.5e-6, 2.5e-6)


def two_tone(a1, a2, lo, hi):
    t = uneven_time(8e-6, 120000)
    w = 2 * math.pi
    x = (a1 * np.sin(w * 9.8e6 * t) + a2 * np.sin(w * 10.2e6 * t + 1.0)
         + lo * np.sin(w * 9.4e6 * t + 0.3) + hi * np.sin(w * 10.6e6 * t + 2.0))
    return t, x


@pytest.mark.parametrize("lo,hi", [(0.01, 0.003), (0.003, 0.01)])
def test_im3_picks_the_larger_product_in_either_order(lo, hi):
    t, x = two_tone(1.0, 1.0, lo, hi)
    assert m.im3_dbc(t, x, 9.8e6, 10.2e6, 3e-6, 8e-6) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("a1,a2", [(1.0, 0.5), (0.5, 1.0)])
def test_im3_refers_to_the_weaker_fundamental_in_either_order(a1, a2):
    t, x = two_tone(a1, a2, 0.01, 0.001)
    assert m.im3_dbc(t, x, 9.8e6, 10.2e6, 3e-6, 8e-6) == pytest.approx(-33.98, abs=0.05)


def test_select_db_sign_and_size():
    t = uneven_time(6e-6, 60000)
    w = 2 * math.pi
    vin = 0.025 * (np.sin(w * 10e6 * t) + np.sin(w * 25e6 * t))
    vout = 0.025 * (1.0 * np.sin(w * 10e6 * t + 0.2) + 0.1 * np.sin(w * 25e6 * t - 1.2))
    assert m.select_db(t, vin, vout, 10e6, 25e6, 4e-6, 6e-6) == pytest.approx(20.0, abs=0.05)
    assert m.select_db(t, vin, vout, 25e6, 10e6, 4e-6, 6e-6) == pytest.approx(-20.0, abs=0.05)


# ---------------------------------------------------------------- STEP
def step_response(decay, offset_pct, sign=1.0):
    """A 10 MHz, Q = 5 ringing step (first peak 1) on a settled DC offset."""
    t = uneven_time(4.5e-6, 40000)
    ts = 0.5e-6
    tau = 2 * 5 / (2 * math.pi * 10e6) if decay else 1e9
    after = t >= ts
    x = np.zeros_like(t)
    x[after] = np.exp(-(t[after] - ts) / tau) * np.sin(2 * math.pi * 10e6 * (t[after] - ts))
    x[after] += offset_pct / 100.0
    return t, sign * x


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_ignores_the_dc_offset_of_a_decayed_step(sign):
    t, x = step_response(True, 2.0, sign)
    assert m.ringing_pct(t, x, 0.5e-6, 3e-6) < 1.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_reads_an_undamped_step_as_about_100(sign):
    t, x = step_response(False, 2.0, sign)
    assert m.ringing_pct(t, x, 0.5e-6, 3e-6) == pytest.approx(100.0, rel=0.02)


def test_ringing_fails_short_data():
    t, x = step_response(True, 0.0)
    keep = t < 2e-6
    with pytest.raises(m.MeasureError):
        m.ringing_pct(t[keep], x[keep], 0.5e-6, 3e-6)


# ---------------------------------------------------------------- START-UP
def startup_case(t_settle_after_on, final=10e-6, glitch_at=None):
    t = np.linspace(0, 110e-6, 5501)
    v = np.minimum(1.8, 1.8 * t / 100e-6)
    t_on = 100e-6 * 1.62 / 1.8
    i = np.where(t < t_on + t_settle_after_on, final * 0.5 * t / (t_on + t_settle_after_on), final)
    if glitch_at is not None:
        i = np.where(abs(t - (t_on + glitch_at)) < 0.05e-6, final * 0.8, i)
    return t, i, v


def test_startup_time_is_measured_from_the_supply_threshold():
    t, i, v = startup_case(1.0e-6)
    assert m.startup_us(t, i, v, 1.62, 10e-6) == pytest.approx(1.0, abs=0.03)


def test_startup_time_takes_the_last_exit_from_the_band():
    t, i, v = startup_case(0.5e-6, glitch_at=3.0e-6)
    assert m.startup_us(t, i, v, 1.62, 10e-6) == pytest.approx(3.05, abs=0.03)


def test_startup_time_is_clamped_at_zero():
    t, i, v = startup_case(-30e-6)
    assert m.startup_us(t, i, v, 1.62, 10e-6) == 0.0


@pytest.mark.parametrize("final", [0.0, 1e-9, 4.9e-6])
def test_a_bias_that_never_starts_reads_the_rest_of_the_run(final):
    # design review F3: judged against the design current, not its own final
    # value; the figure is the 20 us from 1.62 V to the end of the run, never 0
    t, i, v = startup_case(1e-6, final=final)
    assert m.startup_us(t, i, v, 1.62, 10e-6) == pytest.approx(20.0, abs=0.03)


def test_half_the_design_current_counts_as_started():
    t, i, v = startup_case(1e-6, final=5.1e-6)
    assert m.startup_us(t, i, v, 1.62, 10e-6) == pytest.approx(1.0, abs=0.03)


def test_a_current_still_moving_at_the_end_reads_the_rest_of_the_run():
    t, i, v = startup_case(1e-6)
    i = i * (1 + 0.2 * (t > 109.9e-6))
    assert m.startup_us(t, i, v, 1.62, 10e-6) == pytest.approx(20.0, abs=0.03)


def test_a_supply_that_never_arrives_fails():
    t, i, v = startup_case(1e-6)
    with pytest.raises(m.MeasureError):
        m.startup_us(t, i, 0.5 * v, 1.62, 10e-6)


# ---------------------------------------------------------------- COMMON MODES AFTER POWER-UP
def cm_case(e_bp, e_lp, tau=0.5e-6, tones=0.0):
    """bp and lp common modes settling from e_bp, e_lp (V) onto 1.0 and 0.98 V."""
    t = uneven_time(6e-6, 30000)
    ripple = tones * (np.sin(2 * math.pi * 10e6 * t) + np.sin(2 * math.pi * 25e6 * t + 0.3))
    bp = 1.0 + e_bp * np.exp(-t / tau) + ripple
    lp = 0.98 + e_lp * np.exp(-t / tau) + ripple
    return t, bp, lp


@pytest.mark.parametrize("e_bp,e_lp", [(-0.2, 0.1), (0.1, -0.2)])
def test_cm_error_is_the_larger_magnitude_in_either_order(e_bp, e_lp):
    t, bp, lp = cm_case(e_bp, e_lp)
    want = 0.2 * math.exp(-2.9e-6 / 0.5e-6) * 1e3
    assert m.cm_error_mv(t, [bp, lp], [1.0, 0.98], 2.9e-6) == pytest.approx(want, rel=2e-3)


def test_cm_error_mean_over_a_common_period_removes_the_tones():
    t, bp, lp = cm_case(0.0, 0.0, tones=0.05)
    assert m.cm_error_mv(t, [bp, lp], [1.0, 0.98], 2.9e-6, 0.2e-6) < 0.05
    assert m.cm_error_mv(t, [bp, lp], [1.0, 0.98], 2.9e-6) > 1.0


def test_cm_error_against_a_wrong_final_reads_its_offset():
    t, bp, lp = cm_case(0.0, 0.0)
    assert m.cm_error_mv(t, [bp, lp], [1.03, 0.98], 4e-6) == pytest.approx(30.0, abs=1e-6)


def test_cm_error_refuses_windows_outside_the_data_and_missing_finals():
    t, bp, lp = cm_case(0.1, 0.1)
    with pytest.raises(m.MeasureError):
        m.cm_error_mv(t, [bp, lp], [1.0, 0.98], 5.9e-6, 0.2e-6)
    with pytest.raises(m.MeasureError):
        m.cm_error_mv(t, [bp, lp], [1.0], 2e-6)
    with pytest.raises(m.MeasureError):
        m.cm_error_mv(t, [bp, lp], [1.0, float("nan")], 2e-6)


# t_ready: bp settles from e_bp, lp from e_lp with tau; 20 mV is reached at
# t = tau ln(|e| / 0.02) after t = 0, the larger of the two counts.
@pytest.mark.parametrize("e_bp,e_lp", [(-0.5, 0.1), (0.1, -0.5)])
def test_t_ready_takes_the_later_common_mode_in_either_order(e_bp, e_lp):
    t, bp, lp = cm_case(e_bp, e_lp)
    want = 0.5e-6 * math.log(0.5 / 0.02) * 1e6 - 0.3
    assert m.t_ready_us(t, [bp, lp], [1.0, 0.98], 0.3e-6) == pytest.approx(want, rel=2e-3)


def test_t_ready_reads_the_last_exit_not_the_first_entry():
    # bp passes through its band early on the way down (overshoot), then leaves it again
    t = uneven_time(6e-6, 30000)
    bp = 1.0 + 0.3 * np.exp(-t / 0.4e-6) * np.cos(2 * math.pi * t / 2e-6)
    lp = np.full_like(t, 0.98)
    got = m.t_ready_us(t, [bp, lp], [1.0, 0.98], 0.0)
    exits = t[np.abs(bp - 1.0) > 0.02]
    assert got == pytest.approx(exits[-1] * 1e6, abs=2e-3)
    assert got > 0.5


def test_t_ready_window_removes_the_tones_and_settled_reads_zero():
    t, bp, lp = cm_case(0.0, 0.0, tones=0.05)
    assert m.t_ready_us(t, [bp, lp], [1.0, 0.98], 1e-6, window=0.2e-6) == 0.0
    assert m.t_ready_us(t, [bp, lp], [1.0, 0.98], 1e-6) > 4.0


def test_t_ready_still_outside_at_the_end_is_the_rest_of_the_run():
    t, bp, lp = cm_case(0.0, 0.0)
    assert m.t_ready_us(t, [bp, lp], [1.05, 0.98], 1e-6) == pytest.approx(5.0, rel=1e-3)


def test_t_ready_refuses_garbled_input():
    t, bp, lp = cm_case(0.1, 0.1)
    with pytest.raises(m.MeasureError):
        m.t_ready_us(t, [bp, lp], [1.0], 1e-6)
    with pytest.raises(m.MeasureError):
        m.t_ready_us(t, [bp, lp], [1.0, float("nan")], 1e-6)
    with pytest.raises(m.MeasureError):
        m.t_ready_us(t, [bp, lp], [1.0, 0.98], 7e-6)
    with pytest.raises(m.MeasureError):
        m.t_ready_us(t, [bp, lp[:-1]], [1.0, 0.98], 1e-6)


def test_supply_threshold_time_of_the_ramps():
    assert m.t_supply(100e-6, 1.8) == pytest.approx(90e-6)
    assert m.t_supply(1e-6, 1.62) == pytest.approx(1e-6)
    with pytest.raises(m.MeasureError):
        m.t_supply(1e-6, 1.5)


def test_read_op_one_row_only(tmp_path):
    g = tmp_path / "op.txt"
    g.write_text(" 1.8 0.97 1.8 0.96 1.8 1.8\n")
    assert m.read_op(str(g), 3) == pytest.approx([0.97, 0.96, 1.8])
    with pytest.raises(m.MeasureError):
        m.read_op(str(g), 2)
    g.write_text(" 1.8 0.97 1.8 0.96 1.8 1.8\n 1.8 0.97 1.8 0.96 1.8 1.8\n")
    with pytest.raises(m.MeasureError):
        m.read_op(str(g), 3)
    with pytest.raises(m.MeasureError):
        m.read_op(str(tmp_path / "none.txt"), 3)


def test_startup_command_fails_without_its_common_mode_files(tmp_path):
    # the reference current's files alone: t_us is printed, but the run must fail
    t, i, v = startup_case(1.0e-6)
    rows = np.column_stack([t, i, t, v])
    np.savetxt(tmp_path / "startup_ramp.txt", rows)
    np.savetxt(tmp_path / "startup_step.txt", rows)
    script = os.path.join(HERE, "..", "benches", "emmtone_meas.py")
    r = subprocess.run([sys.executable, script, "startup"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "cm_err_mv" not in r.stdout


# ---------------------------------------------------------------- INTEGRATOR FIT
def integrator(f, a, z, wd, p):
    s = 2j * math.pi * f
    return a * (1 + s / z) / ((1 + s / wd) * (1 + s / p))


F = np.logspace(4, 9, 201)
W = 2 * math.pi


@pytest.mark.parametrize("z_hz", [3e9, -1.1e9])
def test_fit_recovers_gain_zero_and_low_pole_given_the_lag_pole(z_hz):
    h = integrator(F, 60.0, W * z_hz, W * 160e3, W * 2.9e9)
    fit = m.fit_integrator(F, h, W * 2.9e9)
    assert fit["A"] == pytest.approx(60.0, rel=1e-3)
    assert fit["wd"] / W == pytest.approx(160e3, rel=1e-3)
    assert fit["z"] / W == pytest.approx(z_hz, rel=2e-2)


def test_fit_refuses_garbled_input():
    h = integrator(F, 60.0, W * 3e9, W * 160e3, W * 2.9e9)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(m.MeasureError):
        m.fit_integrator(F, bad, W * 2.9e9)
    with pytest.raises(m.MeasureError):
        m.fit_integrator(F[:5], h[:5], W * 2.9e9)
    with pytest.raises(m.MeasureError):
        m.fit_integrator(F, h, -1.0)
    with pytest.raises(m.MeasureError):
        m.fit_integrator(F[::-1], h[::-1], W * 2.9e9)


G_F = np.logspace(6, 9, 121)


def test_lag_pole_of_a_one_pole_transconductance():
    s = 2j * math.pi * G_F
    g = 0.24e-3 / (1 + s / (W * 2.5e9))
    assert m.fit_lag_pole(G_F, g) / W == pytest.approx(2.5e9, rel=1e-3)
    g = 0.24e-3 / (1 + s / (W * 5e9))
    assert m.fit_lag_pole(G_F, g) / W == pytest.approx(5e9, rel=1e-3)


def test_lag_pole_folds_in_a_right_half_plane_zero():
    s = 2j * math.pi * G_F
    g = 0.24e-3 * (1 - s / (W * 2e9)) / (1 + s / (W * 3e9))
    # first order: 1/p = 1/3 GHz + 1/2 GHz = 1/1.2 GHz; the band's second-order
    # terms lift it a little. Without the zero it would read 3 GHz, with the
    # zero's sign lost 6 GHz.
    assert 1.15e9 < m.fit_lag_pole(G_F, g) / W < 1.45e9


def test_lag_pole_refuses_a_net_lead_and_garbled_input():
    s = 2j * math.pi * G_F
    with pytest.raises(m.MeasureError):
        m.fit_lag_pole(G_F, 0.24e-3 * (1 + s / (W * 2e9)))
    with pytest.raises(m.MeasureError):
        m.fit_lag_pole(G_F[:3], np.ones(3))
    bad = 0.24e-3 / (1 + s / (W * 2.5e9))
    bad[7] = np.inf
    with pytest.raises(m.MeasureError):
        m.fit_lag_pole(G_F, bad)




# ---------------------------------------------------------------- FILES
def test_read_wrdata_missing_garbled_and_short(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "none.txt"), 1)
    g = tmp_path / "garbled.txt"
    g.write_text("0 1\n1 x\n2 3\n3 4\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(g), 1)
    s = tmp_path / "short.txt"
    s.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(s), 2)


def test_command_line_fails_without_data(tmp_path):
    script = os.path.join(HERE, "..", "benches", "emmtone_meas.py")
    for what in ("im3", "ota_im3", "function", "step", "startup", "pole", "nothing"):
        r = subprocess.run([sys.executable, script, what], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                           capture_output=True, text=True)
        assert r.returncode == 1, what
        assert "=" not in r.stdout, what


# ---------------------------------------------------------------- CALIBRATION MODE
def square(t, freq, phase=0.0, vdd=1.8, edge=0.3e-9):
    """A comparator-like output: vdd while sin(2 pi f t + phase) > 0, with finite edges."""
    s = np.sin(2 * math.pi * freq * t + phase)
    return vdd * np.clip(0.5 + s / (2 * math.pi * freq * edge), 0.0, 1.0)


def test_rising_edges_of_a_sine_are_its_upward_zero_crossings():
    t = uneven_time(1e-6, 20000)
    e = m.rising_edges(t, np.sin(2 * math.pi * 10e6 * t - 0.5), 0.0)
    want = (0.5 / (2 * math.pi) + np.arange(e.size)) / 10e6
    assert e.size == 10
    assert np.max(np.abs(e - want)) < 1e-11
    # the inverted sine rises half a period later: falling crossings are not counted
    e2 = m.rising_edges(t, -np.sin(2 * math.pi * 10e6 * t - 0.5), 0.0)
    assert np.max(np.abs(e2[:9] - want[:9] - 0.05e-6)) < 1e-11


@pytest.mark.parametrize("freq", [9.87e6, 10.61e6])
def test_osc_frequency_of_a_square_wave(freq):
    t = uneven_time(10e-6, 200000)
    got = m.osc_frequency(t, square(t, freq, 0.4), 0.9, 4e-6, 10e-6)
    assert got == pytest.approx(freq, rel=2e-5)


def test_osc_frequency_refuses_double_edges_and_short_windows():
    t = uneven_time(10e-6, 200000)
    x = square(t, 10e6, 0.4)
    glitch = (t > 6.03e-6) & (t < 6.035e-6)
    with pytest.raises(m.MeasureError):
        m.osc_frequency(t, np.where(glitch, 0.0, x), 0.9, 4e-6, 10e-6)
    with pytest.raises(m.MeasureError):
        m.osc_frequency(t, x, 0.9, 4e-6, 5e-6)
    with pytest.raises(m.MeasureError):
        m.osc_frequency(t, np.zeros_like(t), 0.9, 4e-6, 10e-6)


@pytest.mark.parametrize("amp", [0.02, 0.04])
def test_osc_amplitude_is_the_peak_of_the_sine(amp):
    t = uneven_time(10e-6, 200000)
    x = amp * np.sin(2 * math.pi * 10.2e6 * t + 1.0) + 0.003
    assert m.osc_amplitude(t, x, 10.2e6, 4e-6, 10e-6) == pytest.approx(amp, rel=2e-3)
    with pytest.raises(m.MeasureError):
        m.osc_amplitude(t, x, 10.2e6, 4e-6, 11e-6)


def test_window_mean_of_a_ramp():
    t = uneven_time(10e-6, 5000)
    assert m.window_mean(t, 2.0 * t / 10e-6, 4e-6, 6e-6) == pytest.approx(1.0, rel=1e-4)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, t, 6e-6, 4e-6)


def test_first_edge_from_cal_and_a_dead_oscillator():
    t = uneven_time(2.1e-6, 40000)
    x = np.where(t > 0.5e-6, square(t, 10e6, -2 * math.pi * 10e6 * 0.5e-6), 0.0)
    assert m.first_edge_us(t, x, 0.1e-6, 0.9) == pytest.approx(0.4, abs=1e-3)
    # no edge: the rest of the run, a lower bound above the 1 us row
    assert m.first_edge_us(t, np.zeros_like(t), 0.1e-6, 0.9) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.first_edge_us(t, np.full_like(t, 1.8), 0.1e-6, 0.9)


def osc_files(d, f_osc, f_tone, amp=0.04, idd_cal=360e-6):
    t = np.linspace(0, 10e-6, 40001)
    for name, f in (("osc.txt", f_osc), ("osc_tone.txt", f_tone)):
        cols = [amp * np.sin(2 * math.pi * f * t), square(t, f), np.full_like(t, 0.98),
                np.full_like(t, 0.97), np.full_like(t, idd_cal)]
        np.savetxt(d / name, np.column_stack([c for v in cols for c in (t, v)]))
    np.savetxt(d / "osc_op.txt", np.array([[0, 330e-6, 0, 0.975, 0, 0.972, 0, 10.0e6]]))


def run_meas(d, what):
    script = os.path.join(HERE, "..", "benches", "emmtone_meas.py")
    return subprocess.run([sys.executable, script, what], env=dict(os.environ, SIGNOFF_DIR=str(d)),
                          capture_output=True, text=True)


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def test_osc_command_reads_its_figures(tmp_path):
    osc_files(tmp_path, 10.03e6, 10.035e6)
    r = run_meas(tmp_path, "osc")
    assert r.returncode == 0, r.stderr
    g = figures(r.stdout)
    assert g["f_osc_mhz"] == pytest.approx(10.03, rel=1e-4)
    assert g["osc_err_pct"] == pytest.approx(0.3, abs=2e-3)
    assert g["amp_mv"] == pytest.approx(40.0, rel=2e-3)
    assert g["ical_ua"] == pytest.approx(30.0, abs=0.05)
    assert g["cm_shift_mv"] == pytest.approx(5.0, abs=0.01)
    assert g["tone_shift_pct"] == pytest.approx(100 * 0.005 / 10.03, rel=2e-3)


def test_osc_command_fails_without_its_tone_run(tmp_path):
    osc_files(tmp_path, 10.03e6, 10.035e6)
    os.remove(tmp_path / "osc_tone.txt")
    r = run_meas(tmp_path, "osc")
    assert r.returncode == 1
    assert "tone_shift_pct" not in r.stdout


def settle_case(tau):
    """Two tones (10, 25 MHz) with a decaying 10.3 MHz oscillation on top from 3 us."""
    t = uneven_time(8e-6, 160000)
    tones = 0.0125 * np.sin(2 * math.pi * 10e6 * t) + 0.001 * np.sin(2 * math.pi * 25e6 * t + 0.4)
    osc = np.where(t >= 3e-6, 0.04 * np.exp(-(t - 3e-6) / tau) * np.sin(2 * math.pi * 10.3e6 * t), 0.0)
    return t, tones + osc


@pytest.mark.parametrize("tau", [0.16e-6, 0.3e-6])
def test_settle_time_of_a_decaying_oscillation(tau):
    t, x = settle_case(tau)
    want = tau * math.log(0.04 / (0.01 * 0.0125 * 1.0)) * 1e6
    got = m.settle_us(t, x, 3e-6, 0.2e-6)
    # the envelope's last exit: within a period of the exponential's crossing
    assert want - 0.15 < got <= want + 0.01


def test_settle_refuses_a_span_of_broken_periods_and_reports_a_lower_bound():
    t, x = settle_case(2e-6)
    assert m.settle_us(t, x, 3e-6, 0.2e-6) == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.settle_us(t, x, 3e-6, 0.3e-6)
    with pytest.raises(m.MeasureError):
        m.settle_us(t, x, 7.5e-6, 0.2e-6)


def test_one_edge_of_cal_rising_and_falling():
    t = uneven_time(3e-6, 20000)
    cal = np.where(t < 1e-6, 0.0, 1.8)
    got, half = m.one_edge(t, cal)
    assert half == pytest.approx(0.9)
    assert abs(got - 1e-6) < 1e-9
    back = np.where((t >= 1e-6) & (t < 2e-6), 1.8, 0.0)
    assert abs(m.one_edge(t, back, falling=True)[0] - 2e-6) < 1e-9
    with pytest.raises(m.MeasureError):
        m.one_edge(t, cal, falling=True)
    with pytest.raises(m.MeasureError):
        m.one_edge(t, np.where((t % 1e-6) < 0.5e-6, 0.0, 1.8))
