"""Tests of the real-number model (model/emmtone_filter.sv in Icarus) and its measurements."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import emmtone_meas as meas  # noqa: E402
import emmtone_model as model  # noqa: E402
import model_bench  # noqa: E402
import records  # noqa: E402
import routh  # noqa: E402

WN = 2 * math.pi * 10e6
IDEAL = {"wu1": WN, "wu2": WN, "kq": 0.2, "kin": 0.2, "a1": math.inf, "a2": math.inf,
         "p1": math.inf, "p2": math.inf, "z1": math.inf, "z2": math.inf}

def closed_form(params, f):
    """H(s) of the model's equations: kin N1 L1 / (1 + kq N1 L1 + N1 L1 N2 L2)."""
    s = 2j * math.pi * np.asarray(f)
    p = params

    def n(wu, a, z):
        return wu * (1 + s / z) / (s + wu / a)
    nl1 = n(p["wu1"], p["a1"], p["z1"]) / (1 + s / p["p1"])
    nl2 = n(p["wu2"], p["a2"], p["z2"]) / (1 + s / p["p2"])
    return p["kin"] * nl1 / (1 + p["kq"] * nl1 + nl1 * nl2)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed: the model cannot run")
    return model.build(str(tmp_path_factory.mktemp("build")))


def run_model(tmp_path, image, params, tstop=3e-6):
    path = str(tmp_path / "p.txt")
    routh.write_params(path, params)
    t, x, y, _ = model.run(path, str(tmp_path), "pulse", tstop=tstop, image=image)
    return t, x, y


# ---------------------------------------------------------------- KNOWN ANSWERS
def test_ideal_integrators_give_wn_and_q(tmp_path, image):
    t, x, y = run_model(tmp_path, image, IDEAL)
    h = model.response(t, x, y)
    # the whole response, not just two figures: within 1e-5 of s wn/Q/(s^2 + s wn/Q + wn^2)
    assert np.max(np.abs(h / closed_form(IDEAL, model.GRID) - 1)) < 1e-5
    fc, q, g = model.bp_figures(model.GRID, h)
    assert fc == pytest.approx(10e6, rel=1e-5)
    assert q == pytest.approx(5.0, rel=5e-4)     # the grid's linear interpolation of the edges
    assert g == pytest.approx(0.0, abs=0.005)


def test_unequal_integrators_both_orders(tmp_path, image):
    # wn = sqrt(wu1 wu2); Q = (1/kq) sqrt(wu2/wu1): swapping wu1 and wu2 moves Q by 1.44
    for r in (1.2, 1 / 1.2):
        p = dict(IDEAL, wu1=WN * r, wu2=WN / r)
        t, x, y = run_model(tmp_path, image, p)
        fc, q, _ = model.bp_figures(model.GRID, model.response(t, x, y))
        assert fc == pytest.approx(10e6, rel=1e-4)
        assert q == pytest.approx(5.0 / r, rel=1e-3)


def test_lag_pole_raises_q_as_the_closed_form_says(tmp_path, image):
    bound = routh.p_min_ideal(WN, 5.0)
    qs = []
    for k in (8.0, 3.0, 2.0):
        p = dict(IDEAL, p1=k * bound, p2=k * bound)
        t, x, y = run_model(tmp_path, image, p, tstop=5e-6)      # Q = 10 at 2: tau 0.32 us
        h = model.response(t, x, y)
        assert np.max(np.abs(h / closed_form(p, model.GRID) - 1)) < 1e-4
        fc, q, _ = model.bp_figures(model.GRID, h)
        _, q_cf, _ = model.bp_figures(model.GRID, closed_form(p, model.GRID))
        assert q == pytest.approx(q_cf, rel=1e-4)
        qs.append(q)
    assert 5.0 < qs[0] < qs[1] < qs[2]
    # at twice the bound Q is twice its design (Q enhancement), not a few per cent more
    assert qs[2] > 1.8 * 5.0


def test_finite_gain_lead_and_input_ratio(tmp_path, image):
    p = dict(IDEAL, a1=60.0, a2=40.0, p1=2 * math.pi * 4e9, p2=2 * math.pi * 3e9,
             z1=2 * math.pi * 6e9, z2=-2 * math.pi * 20e9, kq=0.15, kin=0.3)
    t, x, y = run_model(tmp_path, image, p)
    h = model.response(t, x, y)
    assert np.max(np.abs(h / closed_form(p, model.GRID) - 1)) < 1e-4


def test_pole_under_the_bound_grows(tmp_path, image):
    bound = routh.p_min_ideal(WN, 5.0)
    p = dict(IDEAL, p1=0.9 * bound, p2=0.9 * bound)
    t, x, y = run_model(tmp_path, image, p)
    assert model.growing(t, y, 0.2e-6)
    path = str(tmp_path / "p.txt")
    with pytest.raises(model.ModelError):
        model.measure(path, str(tmp_path), image=image)
    # and just over it, it decays
    p = dict(IDEAL, p1=1.1 * bound, p2=1.1 * bound)
    t, x, y = run_model(tmp_path, image, p)
    assert not model.growing(t, y, 0.2e-6)


# ---------------------------------------------------------------- THE PARAMETER FILE
GOOD = "".join("%s %r\n" % (k, v if v != math.inf else 1e30) for k, v in IDEAL.items())


@pytest.mark.parametrize("text", [
    None,                                                 # no file
    "wu1 6.28e7\nwu2 6.28e7\n",                           # keys missing
    GOOD.replace("kq 0.2", "kq abc"),                     # not a number
    GOOD.replace("kq 0.2", "kq 0.2 7"),                   # three words
    GOOD + "wu1 6.28e7\n",                                # given twice
    GOOD + "wq 1\n",                                      # unknown key
])
def test_missing_or_garbled_parameter_file_fails(tmp_path, image, text):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError):
        model.run(str(path), str(tmp_path), "pulse", image=image)


def test_good_parameter_file_runs(tmp_path, image):
    (tmp_path / "good.txt").write_text("# ideal loop\n" + GOOD)
    t, x, y, _ = model.run(str(tmp_path / "good.txt"), str(tmp_path), "pulse", tstop=0.5e-6,
                           image=image)
    assert np.max(np.abs(y)) > 0


def test_negative_pole_is_refused(tmp_path, image):
    path = tmp_path / "neg.txt"
    path.write_text(GOOD.replace("p1 1e+30", "p1 -1e9"))
    assert "p1 -1e9" in path.read_text()
    with pytest.raises(model.ModelError):
        model.run(str(path), str(tmp_path), "pulse", image=image)


# ---------------------------------------------------------------- MEASUREMENTS
def second_order(fc, q, f):
    s = 2j * math.pi * f
    w = 2 * math.pi * fc
    return s * w / q / (s * s + s * w / q + w * w)


def test_bp_figures_known_answer():
    f = model.GRID
    fc, q, g = model.bp_figures(f, 2 * second_order(9.6e6, 4.0, f))
    assert fc == pytest.approx(9.6e6, rel=1e-4)
    assert q == pytest.approx(4.0, rel=1e-3)
    assert g == pytest.approx(20 * math.log10(2), abs=1e-3)
    # a Q of 8 is read as 8, not 4 or 16
    assert model.bp_figures(f, second_order(10e6, 8.0, f))[1] == pytest.approx(8.0, rel=2e-3)


def test_bp_figures_refuses_no_edges_and_garbage():
    f = model.GRID
    with pytest.raises(model.ModelError):
        model.bp_figures(f, second_order(60e6, 5.0, f))          # peak off the grid
    h = second_order(10e6, 5.0, f)
    h[10] = np.nan
    with pytest.raises(model.ModelError):
        model.bp_figures(f, h)
    with pytest.raises(model.ModelError):
        model.bp_figures(f[:-1], second_order(10e6, 5.0, f))


def test_response_of_a_known_filter():
    t = np.arange(0, 2e-6, 0.5e-9)
    x = np.exp(-0.5 * ((t - 10e-9) / 1e-9) ** 2)
    tau = 20e-9                                  # y = x through 1/(1 + s tau), exactly
    y = np.zeros_like(x)
    dt = t[1] - t[0]
    # exact for x linear over each step (first-order hold)
    e = math.exp(-dt / tau)
    phi1 = (1 - e) * tau
    phi2 = (1 - phi1 / dt) * tau
    for n in range(1, t.size):
        y[n] = e * y[n - 1] + (phi2 * x[n] + (phi1 - phi2) * x[n - 1]) / tau
    f = np.array([1e6, 8e6, 30e6])
    h = model.response(t, x, y, f)
    assert np.allclose(h, 1 / (1 + 2j * math.pi * f * tau), rtol=1e-3)


def test_growing_both_ways_and_short_record():
    t = np.linspace(0, 3e-6, 6001)
    ring = np.sin(2 * math.pi * 10e6 * t)
    assert model.growing(t, ring * np.exp(t / 1e-6), 0.2e-6)
    assert not model.growing(t, ring * np.exp(-t / 1e-6), 0.2e-6)
    with pytest.raises(model.ModelError):
        model.growing(t[:20], ring[:20], 0.0)


# ---------------------------------------------------------------- THE BENCH'S FITS
def write_response(path, f, h):
    np.savetxt(path, np.column_stack([f, h.real, f, h.imag]))


def test_loop_params_recover_a_known_loop(tmp_path):
    """Files as the pole frame writes them, made from known integrators."""
    f = np.logspace(4, 9, 201)
    s = 2j * math.pi * f
    g1, g2, gq, gin = 200e-6, 210e-6, 40e-6, 45e-6
    go1 = go2 = 2e-6                              # each OTA's own output conductance
    c1, c2 = 3.2e-12, 3.3e-12
    p1, p2, z1, z2 = 2 * math.pi * 4e9, 2 * math.pi * 4.5e9, 2 * math.pi * 30e9, 2 * math.pi * 50e9

    # h1: gm1 lagged into node 1, whose loss is gq + go1 (the damping fitted in place)
    zn1 = (1 + s / z1) / ((gq + go1) + s * c1)
    zn2 = (1 + s / z2) / (go2 + s * c2)
    write_response(tmp_path / "gm_gm1.txt", f, g1 / (1 + s / p1))
    write_response(tmp_path / "gm_gm2.txt", f, g2 / (1 + s / p2))
    write_response(tmp_path / "pole_gm1.txt", f, g1 / (1 + s / p1) * zn1)
    write_response(tmp_path / "pole_gm2.txt", f, g2 / (1 + s / p2) * zn2)
    write_response(tmp_path / "gm_in.txt", f, gin / (1 + s / p1))
    p = meas.loop_params(str(tmp_path))
    assert p["wu1"] == pytest.approx(g1 / c1, rel=2e-3)
    assert p["wu2"] == pytest.approx(g2 / c2, rel=2e-3)
    assert p["a2"] == pytest.approx(g2 / go2, rel=2e-3)
    # node 1's loss split: kq + 1/a1 = (gq + go1)/g1, a1 = g1/go2 (node 2's conductance)
    assert p["kq"] + 1 / p["a1"] == pytest.approx((gq + go1) / g1, rel=2e-3)
    assert p["kq"] == pytest.approx(gq / g1, rel=1e-2)
    assert p["kin"] == pytest.approx(gin / g1, rel=1e-3)
    assert p["p1"] == pytest.approx(p1, rel=1e-3) and p["p2"] == pytest.approx(p2, rel=1e-3)
    assert p["z1"] == pytest.approx(z1, rel=0.1) and p["z2"] == pytest.approx(z2, rel=0.1)


def test_loop_params_refuse_a_missing_run(tmp_path):
    with pytest.raises(meas.MeasureError):
        meas.loop_params(str(tmp_path))


def ramps_file(path, vl):
    """ramps.txt as the model bench's transient writes it: three 2 us ramps of +-0.25 V,
    currents g vl tanh(v/vl) plus the 0.75 uA a ramp draws through the nodes' capacitance."""
    t = np.arange(0, 6e-6, 2e-9)
    ramp = -0.25 + 0.25 * (t % 2e-6) / 1e-6
    win = (t // 2e-6).astype(int)
    v = [np.where(win == k, ramp, 0.0) for k in range(3)]

    def i(x, k):
        return np.where(win == k, 1e-4 * vl[k] * np.tanh(x / vl[k]) + 0.75e-6, 0.0)
    ib = i(v[0], 0) + i(v[1], 1) + i(v[2], 2)
    il = np.where(win == 1, 2e-4 * vl[3] * np.tanh(v[1] / vl[3]), 0.0)
    cols = [v[0], v[1], v[2], ib, il]
    np.savetxt(path, np.column_stack([c for col in cols for c in (t, col)]))


def test_linear_ranges_of_tanh_curves(tmp_path):
    # unequal ranges, so that a swapped column or window shows
    ramps_file(tmp_path / "ramps.txt", [0.3, 0.6, 1.2, 0.45])
    vl = model_bench.linear_ranges(str(tmp_path / "ramps.txt"))
    assert vl["vl1"] == pytest.approx(0.3, rel=0.02)
    assert vl["vlq"] == pytest.approx(0.6, rel=0.02)
    assert vl["vlin"] == pytest.approx(1.2, rel=0.05)
    assert vl["vl2"] == pytest.approx(0.45, rel=0.02)


def test_linear_ranges_refuse_garbage(tmp_path):
    (tmp_path / "ramps.txt").write_text("0 1\n0.1 x\n")
    with pytest.raises(meas.MeasureError):
        model_bench.linear_ranges(str(tmp_path / "ramps.txt"))
    with pytest.raises(meas.MeasureError):
        model_bench.linear_ranges(str(tmp_path / "none.txt"))


def test_records_margin_cell_says_each_case():
    """The records' RH margin column: a figure, no bound in the scan, unstable at the
    ceiling, and an undecided verdict, which is a failure and never a figure."""
    base = dict(IDEAL, p1=19.8 * WN, p2=19.8 * WN)
    assert records.margin_cell(base) == "2.00"
    assert records.margin_cell(dict(base, kq=2.5)).startswith("none: stable down to")
    assert records.margin_cell(dict(base, kq=0.0)).startswith("0: unstable at")
    assert records.margin_cell(dict(IDEAL, kq=0.0)).startswith("fails (")
