"""emmtone_meas: the measurements that the testbenches' decks leave to Python.

The command line reads what a deck wrote with wrdata into $SIGNOFF_DIR and prints
"name = number" lines; a missing, short or garbled input raises MeasureError and
the command exits non-zero without a figure."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import routh  # noqa: E402  (model/routh.py: the Routh-Hurwitz margin)


class MeasureError(Exception):
    """An input that cannot give a figure."""


# ---------------------------------------------------------------- READING
def _load(path):
    """An ngspice wrdata file as a 2-D array; a missing or garbled file fails."""
    if not os.path.isfile(path):
        raise MeasureError("missing data file %s" % path)
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError("garbled data file %s: %s" % (path, err)) from err


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file with ncols vectors: returns an array
    (rows, 2*ncols) of alternating scale/value columns."""
    data = _load(path)
    if data.shape[0] < 4 or data.shape[1] != 2 * ncols:
        raise MeasureError("data file %s has shape %s, expected (n>=4, %d)"
                           % (path, data.shape, 2 * ncols))
    if not np.all(np.isfinite(data)):
        raise MeasureError("data file %s holds a non-finite value" % path)
    return data


def _check_series(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 4:
        raise MeasureError("time and value series do not match or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, x


# ---------------------------------------------------------------- SPECTRA
def tone_amplitude(t, x, freq, t0, t1, points_per_period=64):
    """Peak amplitude of the component of x at freq over [t0, t1].

    The window must hold a whole number of periods of freq (coherent), so
    a single DFT bin needs no window function. x is resampled onto a uniform
    grid by linear interpolation (the simulator's steps are not uniform)."""
    t, x = _check_series(t, x)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError("window %g..%g s is not inside the data %g..%g s"
                           % (t0, t1, t[0], t[-1]))
    cycles = freq * (t1 - t0)
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError("window of %g s is not coherent with %g Hz" % (t1 - t0, freq))
    n = int(round(cycles)) * points_per_period
    tu = t0 + (t1 - t0) * np.arange(n) / n
    xu = np.interp(tu, t, x)
    return 2.0 * abs(np.sum(xu * np.exp(-2j * math.pi * freq * tu))) / n


def im3_dbc(t, x, f1, f2, t0, t1):
    """Two-tone IM3 in dBc: the larger of the products at 2f1 - f2 and 2f2 - f1
    over the smaller of the fundamentals at f1 and f2."""
    a1 = tone_amplitude(t, x, f1, t0, t1)
    a2 = tone_amplitude(t, x, f2, t0, t1)
    lo = tone_amplitude(t, x, 2 * f1 - f2, t0, t1)
    hi = tone_amplitude(t, x, 2 * f2 - f1, t0, t1)
    fund = min(a1, a2)
    if fund <= 0:
        raise MeasureError("no fundamental at the output")
    worst = max(lo, hi)
    if worst <= 0:
        raise MeasureError("an IM3 product of exactly zero: the data is not a simulation")
    return 20 * math.log10(worst / fund)


def select_db(t, x_in, x_out, f_pass, f_stop, t0, t1):
    """Gain of the passband tone over the gain of the stopband tone, in dB."""
    g_pass = tone_amplitude(t, x_out, f_pass, t0, t1) / tone_amplitude(t, x_in, f_pass, t0, t1)
    g_stop = tone_amplitude(t, x_out, f_stop, t0, t1) / tone_amplitude(t, x_in, f_stop, t0, t1)
    if g_pass <= 0 or g_stop <= 0:
        raise MeasureError("a tone is missing at the output")
    return 20 * math.log10(g_pass / g_stop)


def bandpass_figures(f, mag):
    """fc, Q and peak (dB) of a sampled bandpass magnitude |h| as benches/bp_ac.inc takes
    them with ngspice's meas: f1 and f2 where |h| crosses the peak over sqrt(2) on its
    rising and falling sides (linear interpolation in f, as meas when), fc = sqrt(f1 f2),
    Q = fc/(f2 - f1). Fails where either edge lies outside the data."""
    f = np.asarray(f, dtype=float)
    m = np.abs(np.asarray(mag))
    if f.ndim != 1 or f.shape != m.shape or f.size < 8:
        raise MeasureError("frequency and response do not match or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))) or np.any(f <= 0):
        raise MeasureError("non-finite or non-positive sample in a response")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not increasing")
    k = int(np.argmax(m))
    lim = m[k] / math.sqrt(2)
    below_lo = np.nonzero(m[:k] < lim)[0]
    below_hi = np.nonzero(m[k:] < lim)[0]
    if below_lo.size == 0 or below_hi.size == 0:
        raise MeasureError("a -3 dB edge lies outside %.3g..%.3g Hz" % (f[0], f[-1]))

    def cross(i):                       # |h| crosses lim between samples i and i + 1
        return f[i] + (lim - m[i]) * (f[i + 1] - f[i]) / (m[i + 1] - m[i])
    f1 = cross(below_lo[-1])
    f2 = cross(k + below_hi[0] - 1)
    fc = math.sqrt(f1 * f2)
    return fc, fc / (f2 - f1), 20 * math.log10(m[k])


# ---------------------------------------------------------------- STEP
def ringing_pct(t, x, t_step, t_window, settle_span=None):
    """Ringing left after a step, in % of its first peak (design review F6).

    ring = half the peak-to-peak of x over [t_step + t_window, end], divided by the
    first peak measured from the settled value; the settled value is the mean of
    x over that same late window, so a DC offset (the finite-gain step that a
    bandpass keeps) is not read as ringing. The first peak is the largest
    excursion from the settled value between the step and the window."""
    t, x = _check_series(t, x)
    late = t >= t_step + t_window
    early = (t >= t_step) & (t < t_step + t_window)
    if np.count_nonzero(late) < 4 or np.count_nonzero(early) < 4:
        raise MeasureError("the data does not reach %g s after the step" % t_window)
    settled = float(np.mean(x[late]))
    first = float(np.max(np.abs(x[early] - settled)))
    if first <= 0:
        raise MeasureError("no step response")
    half_pp = 0.5 * (float(np.max(x[late])) - float(np.min(x[late])))
    return 100.0 * half_pp / first


# ---------------------------------------------------------------- START-UP
def startup_us(t, i, v, v_on, i_design, band=0.05):
    """Start-up time in us (design review F3): t = max(0, last exit of i from
    the +-band of its final value - the time v first reaches v_on).

    The final value is judged against the design current, never against
    itself: a current that ends below half its design value is a bias that
    never started, and so is one still outside its band at the end. Either
    returns the time from v_on to the end of the run, a lower bound on a start
    that did not come (never 0), so that the row fails with a figure."""
    t, i = _check_series(t, i)
    _, v = _check_series(t, v)
    if i_design <= 0:
        raise MeasureError("design current must be positive")
    reach = np.nonzero(v >= v_on)[0]
    if reach.size == 0:
        raise MeasureError("the supply never reaches %g V" % v_on)
    t_on = t[reach[0]]
    never = (t[-1] - t_on) * 1e6
    if never <= 0:
        raise MeasureError("the run ends as the supply reaches %g V" % v_on)
    final = float(np.mean(i[t >= t[-1] - 0.02 * (t[-1] - t[0])]))
    if final < 0.5 * i_design:
        print("emmtone_meas: reference current %.3g A is below half its design %.3g A: "
              "not started by the end of the run" % (final, i_design), file=sys.stderr)
        return never
    outside = np.nonzero(np.abs(i - final) > band * final)[0]
    if outside.size and outside[-1] == t.size - 1:
        print("emmtone_meas: the current is still outside its band at the end of the run",
              file=sys.stderr)
        return never
    t_exit = t[outside[-1] + 1] if outside.size else t[0]
    return max(0.0, (t_exit - t_on) * 1e6)


# ---------------------------------------------------------------- COMMON MODES AFTER POWER-UP
def _grid_mean(t, x, t0, t1):
    """The mean of x over [t0, t1] on a uniform grid of 2000 points (the caller checks
    that the window lies inside the data)."""
    return float(np.mean(np.interp(t0 + (t1 - t0) * (np.arange(2000) + 0.5) / 2000, t, x)))


def cm_error_mv(t, cms, finals, t_at, window=0.0):
    """The larger CM error in mV at t_at (design review H2, H7): for each node,
    |CM(t_at) - final|, CM the value at t_at or, with a window, its mean over
    [t_at, t_at + window] (a whole common period of the tones; the mean of a
    resampled, uniform grid). The finals are the DC operating point's."""
    if len(cms) != len(finals) or not cms:
        raise MeasureError("one final value a common mode")
    worst = 0.0
    for cm, final in zip(cms, finals):
        tt, x = _check_series(t, cm)
        if not math.isfinite(final):
            raise MeasureError("non-finite final value")
        t_end = t_at + window
        if t_at < tt[0] or t_end > tt[-1] * (1 + 1e-9):
            raise MeasureError("%g..%g s is not inside the data %g..%g s" % (t_at, t_end, tt[0], tt[-1]))
        if window > 0:
            v = _grid_mean(tt, x, t_at, t_end)
        else:
            v = float(np.interp(t_at, tt, x))
        worst = max(worst, abs(v - final))
    return 1e3 * worst


def t_ready_us(t, cms, finals, t_on, tol=0.020, window=0.0):
    """Power-up readiness in us (design review L1, L7): the time after t_on from
    which every common mode stays within tol (V) of its final value for good.
    With a window, each CM is first the mean over [t, t + window] (a common
    period of the tones), on a uniform grid of window/50. A CM still outside
    at the end returns the time from t_on to the end, a lower bound, and says
    so; one within tol from t_on returns 0."""
    if len(cms) != len(finals) or not cms:
        raise MeasureError("one final value a common mode")
    last = None
    for cm, final in zip(cms, finals):
        tt, x = _check_series(t, cm)
        if not math.isfinite(final):
            raise MeasureError("non-finite final value")
        if not tt[0] <= t_on < tt[-1] - window:
            raise MeasureError("t_on %g s is not inside the data %g..%g s" % (t_on, tt[0], tt[-1]))
        if window > 0:
            step = window / 50
            grid = np.arange(t_on, tt[-1] + step / 2, step)
            xu = np.interp(grid, tt, x)
            csum = np.concatenate([[0.0], np.cumsum(xu)])
            v = (csum[50:] - csum[:-50]) / 50
            g = grid[:v.size]
        else:
            keep = tt >= t_on
            g, v = tt[keep], x[keep]
        outside = np.nonzero(np.abs(v - final) > tol)[0]
        if outside.size == 0:
            continue
        if outside[-1] == v.size - 1:
            print("emmtone_meas: a common mode is still %.1f mV from its final value at the end "
                  "of the run" % (1e3 * abs(v[-1] - final)), file=sys.stderr)
            return (tt[-1] - t_on) * 1e6
        t_in = g[outside[-1] + 1]
        last = t_in if last is None else max(last, t_in)
    return 0.0 if last is None else max(0.0, (last - t_on) * 1e6)


def read_op(path, ncols):
    """The values of an ngspice wrdata of an operating point (one row, ncols vectors)."""
    data = _load(path)
    if data.shape != (1, 2 * ncols) or not np.all(np.isfinite(data)):
        raise MeasureError("data file %s has shape %s, expected (1, %d)" % (path, data.shape, 2 * ncols))
    return [float(v) for v in data[0, 1::2]]


def t_supply(t_ramp, vdd, v_on=1.62):
    """When a linear ramp to vdd in t_ramp passes v_on."""
    if not (math.isfinite(vdd) and vdd >= v_on):
        raise MeasureError("the supply %g V does not reach %g V" % (vdd, v_on))
    return t_ramp * v_on / vdd


# ---------------------------------------------------------------- CALIBRATION MODE
def rising_edges(t, x, vth):
    """The times at which x rises through vth, linear between samples."""
    t, x = _check_series(t, x)
    i = np.nonzero((x[:-1] < vth) & (x[1:] >= vth))[0]
    return t[i] + (vth - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def osc_frequency(t, x, vth, t0, t1, min_periods=16):
    """Frequency in Hz of the rising edges of x through vth in [t0, t1]: the
    least-squares period over at least min_periods periods. A double or missing
    edge (a period off the median by 20 %) fails."""
    e = rising_edges(t, x, vth)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < min_periods + 1:
        raise MeasureError("%d rising edges in %g..%g s, need %d" % (e.size, t0, t1, min_periods + 1))
    d = np.diff(e)
    med = float(np.median(d))
    if np.any(np.abs(d - med) > 0.2 * med):
        raise MeasureError("irregular edges: periods %g..%g s about %g s" % (d.min(), d.max(), med))
    return 1.0 / float(np.polyfit(np.arange(e.size), e, 1)[0])


def osc_amplitude(t, x, freq, t0, t1, points_per_period=64):
    """Mean over the whole periods of freq in [t0, t1] of half x's peak-to-peak
    in each period."""
    t, x = _check_series(t, x)
    if not (freq > 0 and t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError("window %g..%g s or frequency %g Hz outside the data" % (t0, t1, freq))
    n = int(math.floor((t1 - t0) * freq))
    if n < 1:
        raise MeasureError("the window holds no whole period")
    tu = t0 + (np.arange(n * points_per_period) + 0.5) / (freq * points_per_period)
    xu = np.interp(tu, t, x).reshape(n, points_per_period)
    return float(np.mean(0.5 * (xu.max(axis=1) - xu.min(axis=1))))


def window_mean(t, x, t0, t1):
    """Time-weighted mean of x over [t0, t1] (a uniform grid of 2000 points)."""
    t, x = _check_series(t, x)
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError("window %g..%g s outside the data %g..%g s" % (t0, t1, t[0], t[-1]))
    return _grid_mean(t, x, t0, t1)


def one_edge(t, x, falling=False):
    """The one time at which x (a control signal: cal) crosses half its maximum,
    rising or falling, and that half; any other number of crossings fails."""
    half = 0.5 * float(np.max(x))
    e = rising_edges(t, -x, -half) if falling else rising_edges(t, x, half)
    if e.size != 1:
        raise MeasureError("the signal %s %d times, expected once" % ("falls" if falling else "rises", e.size))
    return float(e[0]), half


def first_edge_us(t, x, t_cal, vth):
    """Time in us from t_cal to the first rising edge of x through vth after it.
    x must be low at t_cal. With no edge by the end of the run it returns the
    rest of the run, a lower bound on an edge that did not come, and says so."""
    t, x = _check_series(t, x)
    if not t[0] <= t_cal < t[-1]:
        raise MeasureError("t_cal %g s is not inside the data" % t_cal)
    if np.interp(t_cal, t, x) >= vth:
        raise MeasureError("the comparator output is high before calibration")
    e = rising_edges(t, x, vth)
    e = e[e > t_cal]
    if e.size == 0:
        print("emmtone_meas: no comparator edge by the end of the run", file=sys.stderr)
        return (t[-1] - t_cal) * 1e6
    return (e[0] - t_cal) * 1e6


def settle_us(t, x, t_from, period, tol=0.01, ref_span=1e-6):
    """Time in us from t_from until x stays within tol of its settled peak from its
    settled waveform: the last ref_span (whole periods) folded on period is the
    reference. Still outside in the span before the reference: the time to that
    span's end, a lower bound, said so."""
    t, x = _check_series(t, x)
    n = int(round(ref_span / period))
    if n < 1 or abs(n * period - ref_span) > 1e-3 * period:
        raise MeasureError("the reference span is not a whole number of periods")
    t_ref = t[-1] - ref_span
    if not t[0] <= t_from < t_ref:
        raise MeasureError("t_from %g s is not before the reference span" % t_from)
    m = 200
    ref = np.interp(t_ref + (np.arange(n * m) + 0.5) * period / m, t, x).reshape(n, m).mean(axis=0)
    peak = float(np.max(np.abs(ref)))
    if peak <= 0:
        raise MeasureError("no settled signal")
    keep = (t >= t_from) & (t < t_ref)
    tk = t[keep]
    phase = ((tk - t_ref) / period * m - 0.5) % m
    err = np.abs(x[keep] - np.interp(phase, np.arange(m + 1), np.append(ref, ref[0])))
    out = np.nonzero(err > tol * peak)[0]
    if out.size == 0:
        return 0.0
    if out[-1] == tk.size - 1:
        print("emmtone_meas: not settled before the reference span", file=sys.stderr)
        return (t_ref - t_from) * 1e6
    return (tk[out[-1] + 1] - t_from) * 1e6


# ---------------------------------------------------------------- INTEGRATOR FIT
def _real_lstsq(columns, rhs):
    """Least squares of complex equations in real unknowns."""
    m = np.column_stack(columns)
    mm = np.vstack([m.real, m.imag])
    rr = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(mm, axis=0)
    if np.any(scale == 0):
        raise MeasureError("degenerate response")
    sol, *_ = np.linalg.lstsq(mm / scale, rr, rcond=None)
    return sol / scale


def _check_response(f, h, least):
    """A frequency response as arrays: positive finite frequencies, finite complex
    values, matching and at least `least` long."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < least:
        raise MeasureError("frequency and response do not match or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(f <= 0):
        raise MeasureError("non-finite or non-positive sample")
    return f, h


def fit_lag_pole(f, g):
    """The lag pole of a transconductance g(f) = G0/(1 + s/p): its net first-order
    lag, by linear least squares of g (1 + s/p) = G0. A right-half-plane zero
    (feedthrough) lags like a pole and is folded in; so is any lead, which
    lengthens p. Fails where the net is a lead (no lag pole)."""
    f, g = _check_response(f, g, 4)
    s = 2j * math.pi * f
    g0, inv_p = _real_lstsq([np.ones(f.size), -s * g], g)
    if g0 == 0:
        raise MeasureError("zero transconductance")
    if inv_p <= 0:
        raise MeasureError("the transconductance leads (1/p = %g s): no lag pole" % inv_p)
    return float(1.0 / inv_p)


def fit_integrator(f, h, p, low_share=1e-3, high_share=1e-2):
    """Fit h(f) = A (1 + s/z) / ((1 + s/wd)(1 + s/p)), s = j 2 pi f, with the lag
    pole p (rad/s) given: the OTA's own, from fit_lag_pole on its transconductance.

    Within 1 GHz the excess response of an integrator is 1 + s (1/z - 1/p) to first
    order: the data fix only the net of lead and lag, and a fit of both can put a
    cancelling pair anywhere. So p comes from the transconductance (the OTA's lag),
    and z is left for the node's load (the trim switches' lead). A and wd come
    from the data below low_share of the top frequency, from h (1 + s/wd) = A;
    then z from the excess response e = h (1 + s/wd)(1 + s/p)/A = 1 + s/z above
    high_share of it. Returns a dict with A, z, wd, p in rad/s (z < 0: a
    right-half-plane zero)."""
    f, h = _check_response(f, h, 8)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not increasing")
    if not p > 0:
        raise MeasureError("the lag pole must be positive")
    s = 2j * math.pi * f
    low = f <= low_share * f[-1]
    high = f >= high_share * f[-1]
    if np.count_nonzero(low) < 4 or np.count_nonzero(high) < 4:
        raise MeasureError("too few points below %g Hz or above %g Hz"
                           % (low_share * f[-1], high_share * f[-1]))
    a, inv_wd = _real_lstsq([np.ones(np.count_nonzero(low)), -s[low] * h[low]], h[low])
    if a == 0 or inv_wd <= 0:
        raise MeasureError("no lossy integrator in the response (A %g, 1/wd %g)" % (a, inv_wd))
    e = h[high] * (1 + s[high] * inv_wd) * (1 + s[high] / p) / a
    (inv_z,) = _real_lstsq([s[high]], e - 1)
    z = 1.0 / inv_z if inv_z != 0 else math.inf
    return {"A": float(a), "z": float(z), "wd": float(1.0 / inv_wd), "p": float(p)}


def fit_integrator_band(f, h, p, f_lo=2e6, f_hi=50e6):
    """fit_integrator's form, h = A (1 + s/z)/((1 + s/wd)(1 + s/p)) with p given, fitted
    over the band f_lo..f_hi where the loop's phase sets fc and Q, by the linear least
    squares of h' = A + s A/z - s h'/wd (h' = h (1 + s/p)), each point weighted by 1/|h'|.

    The node's loss is not the same at DC and in the band: the CMFB's sense resistors
    (a long res_high_po line, its own capacitance spread along it) take more real
    current at 10 MHz than at DC. A from DC data misses that by 2-3 mrad of each
    integrator's phase at 10 MHz, which is 2-3 % of Q; so the model's A, wd and z are the
    band's. Returns a dict with A, z, wd, p in rad/s."""
    f, h = _check_response(f, h, 8)
    if not p > 0:
        raise MeasureError("the lag pole must be positive")
    band = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(band) < 6:
        raise MeasureError("too few points in %g..%g Hz" % (f_lo, f_hi))
    s = 2j * math.pi * f[band]
    hp = h[band] * (1 + s / p)
    w = 1 / np.abs(hp)
    a, a_over_z, inv_wd = _real_lstsq([w, s * w, -s * hp * w], hp * w)
    if a == 0 or inv_wd <= 0:
        raise MeasureError("no lossy integrator in the band (A %g, 1/wd %g)" % (a, inv_wd))
    z = a / a_over_z if a_over_z != 0 else math.inf
    return {"A": float(a), "z": float(z), "wd": float(1.0 / inv_wd), "p": float(p)}


def _low(g):
    """The real part of a wrdata'd complex response at its lowest frequency."""
    return float(g[0, 1])


def fit_in_place(d, tag, band=False):
    """One integrator's fit from the pole frame's files in folder d (pole_TAG.txt: its
    response in place, gm_TAG.txt: its OTA's transconductance with the outputs held):
    fit_integrator's dict (fit_integrator_band's if band), with its low-frequency
    transconductance as "g" (A/V)."""
    a = read_wrdata(os.path.join(d, "pole_%s.txt" % tag), 2)
    g = read_wrdata(os.path.join(d, "gm_%s.txt" % tag), 2)
    keep = (g[:, 0] <= FIT_TOP_HZ) & (g[:, 0] >= 1e6)
    p = fit_lag_pole(g[keep, 0], g[keep, 1] + 1j * g[keep, 3])
    keep = a[:, 0] <= FIT_TOP_HZ
    fit = (fit_integrator_band if band else fit_integrator)(a[keep, 0], a[keep, 1] + 1j * a[keep, 3], p)
    fit["g"] = _low(g)
    return fit


def loop_params(d):
    """The real-number model's parameters (model/routh.py's keys, rad/s) from the pole
    frame's five runs in folder d.

    Integrator i: wu_i = A_i wd_i, p_i, z_i as fitted in place over the band
    (fit_integrator_band). Node 2's A is its fit.
    Node 1's fitted A holds its OTA's finite gain and the damping OTA together,
    1/A_fit1 = kq + 1/a1; gm1 and gm2 are the same OTA, so gm1's own output conductance is
    taken as node 2's, a1 = A_fit2 g1/g2, and kq is the rest: the damping OTA's gm with the
    input and damping OTAs' output conductance, over gm1. The sum, which sets Q, is the
    fit's. kin = gm_in/gm1 from the input OTA's current into the held bp node."""
    f1, f2 = fit_in_place(d, "gm1", band=True), fit_in_place(d, "gm2", band=True)
    gi = read_wrdata(os.path.join(d, "gm_in.txt"), 2)
    for name, v in (("A of integrator 1", f1["A"]), ("A of integrator 2", f2["A"]),
                    ("gm1", f1["g"]), ("gm2", f2["g"])):
        if not v > 0:
            raise MeasureError("%s is %g: a sign is wrong in the frame" % (name, v))
    a1 = f2["A"] * f1["g"] / f2["g"]
    kq = 1.0 / f1["A"] - 1.0 / a1
    if not kq > 0:
        raise MeasureError("no damping left on node 1 (kq %g)" % kq)
    return {"wu1": f1["A"] * f1["wd"], "wu2": f2["A"] * f2["wd"], "kq": kq,
            "kin": _low(gi) / f1["g"], "a1": a1, "a2": f2["A"],
            "p1": f1["p"], "p2": f2["p"], "z1": f1["z"], "z2": f2["z"]}


# ---------------------------------------------------------------- COMMAND LINE
FIT_TOP_HZ = 1e9     # the fit spans 10 kHz..1 GHz: ten times the 99 MHz bound
OSC_WINDOW = (4e-6, 9e-6)   # the osc testbench's measurement window, after the kick
def _dir():
    d = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(d):
        raise MeasureError("SIGNOFF_DIR %s is not a folder" % d)
    return d


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: emmtone_meas.py im3|ota_im3|function|step|startup|osc|osc_start|cal_exit|pole")
    what, d = argv[1], _dir()
    if what == "im3":
        # columns: time, v(outp)-v(outn)
        a = read_wrdata(os.path.join(d, "im3.txt"), 1)
        print("im3_dbc = %.4f" % im3_dbc(a[:, 0], a[:, 1], 9.8e6, 10.2e6, 3e-6, 8e-6))
    elif what == "ota_im3":
        # columns: time, the held outputs' differential current
        a = read_wrdata(os.path.join(d, "ota_im3.txt"), 1)
        print("ota_im3_dbc = %.4f" % im3_dbc(a[:, 0], a[:, 1], 9.8e6, 10.2e6, 1e-6, 6e-6))
    elif what == "function":
        # columns: time, v(sp)-v(sn) (the source), v(outp)-v(outn), bp and lp common modes
        a = read_wrdata(os.path.join(d, "function.txt"), 4)
        print("select_db = %.4f" % select_db(a[:, 0], a[:, 1], a[:, 3], 10e6, 25e6, 4e-6, 6e-6))
        # 2 us after the 1 us ramp passes 1.62 V, mean over 0.2 us (10 and 25 MHz: one
        # common period), against the op at the searched code and the corner
        bp_op, lp_op, vdd = read_op(os.path.join(d, "function_cm_op.txt"), 3)
        t_at = t_supply(1e-6, vdd) + 2e-6
        print("cm_err_mv = %.3f" % cm_error_mv(a[:, 0], [a[:, 5], a[:, 7]], [bp_op, lp_op],
                                               t_at, 0.2e-6))
        # from when both stay within 20 mV of the op for good, after vdd passes 1.62 V
        print("t_ready_us = %.3f" % t_ready_us(a[:, 0], [a[:, 5], a[:, 7]], [bp_op, lp_op],
                                               t_supply(1e-6, vdd), window=0.2e-6))
    elif what == "step":
        a = read_wrdata(os.path.join(d, "step.txt"), 1)
        print("ring_pct = %.4g" % ringing_pct(a[:, 0], a[:, 1], 0.5e-6, 3e-6))
    elif what == "startup":
        # columns: time, reference current (A), supply (V); ramp run and step run
        for name in ("startup_ramp.txt", "startup_step.txt"):
            a = read_wrdata(os.path.join(d, name), 2)
            print("t_us = %.4f" % startup_us(a[:, 0], a[:, 1], a[:, 3], 1.62, 10e-6))
        # both common modes 2 us after the 100 us ramp passes 1.62 V, against the op
        bp_op, lp_op, vdd = read_op(os.path.join(d, "startup_cm_op.txt"), 3)
        a = read_wrdata(os.path.join(d, "startup_cm_ramp.txt"), 2)
        t_at = t_supply(100e-6, vdd) + 2e-6
        print("cm_err_mv = %.3f" % cm_error_mv(a[:, 0], [a[:, 1], a[:, 3]], [bp_op, lp_op], t_at))
        # the supply step: from when both stay within 20 mV of the op for good, after vdd
        # passes 1.62 V (inputs at DC: no window)
        a = read_wrdata(os.path.join(d, "startup_cm_step.txt"), 3)
        on = np.nonzero(a[:, 5] >= 1.62)[0]
        if on.size == 0:
            raise MeasureError("the supply step never reaches 1.62 V")
        print("t_ready_us = %.3f" % t_ready_us(a[:, 0], [a[:, 1], a[:, 3]], [bp_op, lp_op],
                                               a[on[0], 0]))
    elif what == "osc":
        # columns: time, v(outp)-v(outn), v(osc), bp and lp common modes, supply current;
        # the op in normal mode: supply current, bp and lp common modes, small-signal fc
        idd_n, cmbp_n, cmlp_n, fc = read_op(os.path.join(d, "osc_op.txt"), 4)
        t0, t1 = OSC_WINDOW
        f = {}
        for name in ("osc.txt", "osc_tone.txt"):
            a = read_wrdata(os.path.join(d, name), 5)
            vth = 0.5 * float(np.max(a[:, 3]))
            f[name] = osc_frequency(a[:, 0], a[:, 3], vth, t0, t1)
            if name == "osc.txt":
                print("f_osc_mhz = %.5f" % (f[name] / 1e6))
                print("osc_err_pct = %.4f" % (100 * abs(f[name] / fc - 1)))
                print("amp_mv = %.3f" % (1e3 * osc_amplitude(a[:, 0], a[:, 1], f[name], t0, t1)))
                cms = [window_mean(a[:, 0], a[:, k], t0, t1) for k in (5, 7)]
                print("cm_bp_v = %.4f" % cms[0])
                print("cm_lp_v = %.4f" % cms[1])
                print("cm_shift_mv = %.2f" % (1e3 * max(abs(cms[0] - cmbp_n), abs(cms[1] - cmlp_n))))
                print("ical_ua = %.2f" % (1e6 * (window_mean(a[:, 0], a[:, 9], t0, t1) - idd_n)))
        print("tone_shift_pct = %.4f" % (100 * abs(f["osc_tone.txt"] / f["osc.txt"] - 1)))
    elif what == "osc_start":
        # columns: time, v(osc), v(cal)
        a = read_wrdata(os.path.join(d, "osc_start.txt"), 2)
        t_cal, half = one_edge(a[:, 0], a[:, 3])
        print("t_first_us = %.4f" % first_edge_us(a[:, 0], a[:, 1], t_cal, half))
    elif what == "cal_exit":
        # columns: time, v(outp)-v(outn), v(cal); the tones' common period is 0.2 us
        a = read_wrdata(os.path.join(d, "cal_exit.txt"), 2)
        t_cal, _ = one_edge(a[:, 0], a[:, 3], falling=True)
        print("t_settle_us = %.3f" % settle_us(a[:, 0], a[:, 1], t_cal, 0.2e-6))
    elif what == "pole":
        for tag in ("gm1", "gm2"):
            fit = fit_in_place(d, tag)
            print("pole_mhz = %.2f" % (fit["p"] / (2 * math.pi * 1e6)))
            print("a_db_%s = %.2f" % (tag, 20 * math.log10(abs(fit["A"]))))
            print("z_mhz_%s = %.1f" % (tag, fit["z"] / (2 * math.pi * 1e6)))
            print("gm_over_c_mhz_%s = %.3f" % (tag, abs(fit["A"]) * fit["wd"] / (2 * math.pi * 1e6)))
        # p over the Routh-Hurwitz bound of the loop with its fitted A, p, z and damping:
        # the highest p below today's, both poles scaled, at which the loop is unstable
        try:
            m = routh.margin(loop_params(d))
        except ArithmeticError as err:       # no Routh verdict: no figure, never a pass
            raise MeasureError("Routh-Hurwitz: %s" % err) from None
        print("rh_margin = %.3f" % m)
    else:
        raise MeasureError("unknown measurement %s" % what)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as err:
        print("emmtone_meas: %s" % err, file=sys.stderr)
        sys.exit(1)
