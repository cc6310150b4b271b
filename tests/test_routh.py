"""Tests of model/routh.py: the Routh test against numpy.roots, the 9.9 wn bound at
Q = 5, Bakken and Choma's Table 2 (Q = 10), a net lead, loops with more than one
crossing, and garbled or undecided inputs, which must fail."""
import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "model", "routh.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import routh as r  # noqa: E402

INF = math.inf
WN = 2 * math.pi * 10e6


def params(**kw):
    p = dict(wu1=WN, wu2=WN, kq=0.2, kin=1.0, p1=19.8 * WN, p2=19.8 * WN,
             a1=INF, a2=INF, z1=INF, z2=INF)
    p.update(kw)
    return p


# ---------------------------------------------------------------- THE ROUTH TEST
def test_small_polynomials_and_sign():
    assert r.stable([1, 2, 1]) and r.stable([-1, -2, -1])
    assert not r.stable([1, -1, 1]) and not r.stable([1, 1, -1])
    assert r.stable([1, 6, 11, 6]) and not r.stable([1, -6, 11, -6])  # roots -1 -2 -3 / +1 +2 +3
    assert not r.stable(np.poly([-1, -2, 0.001 + 3j, 0.001 - 3j]).real)


@pytest.mark.parametrize("c", [[1, 0, 1], [1, 1, 1, 1], [1, 1, 1, 1, 1], [1, 2, 0]])
def test_marginal_is_undecided(c):
    """s^2+1, (s+1)(s^2+1), a zero first element, a root at 0: never a verdict."""
    with pytest.raises(r.UndecidedError):
        r.stable(c)


def test_loop_poly_roots_solve_the_loop_equation():
    """At each root, 1 + kq N1 L1 + N1 L1 N2 L2 = 0 written from N and L directly."""
    wu1, wu2, kq, p1, p2, a1, a2, z1, z2 = WN, 1.3 * WN, 0.2, 8 * WN, 20 * WN, 50, 300, 3 * WN, -9 * WN
    c = r.loop_poly(wu1, wu2, kq, p1, p2, a1, a2, z1, z2)
    assert len(c) == 5 and c[0] == 1.0
    for s in np.roots(c):
        g1 = wu1 * (1 + s / z1) / (s + wu1 / a1) / (1 + s / p1)
        g2 = wu2 * (1 + s / z2) / (s + wu2 / a2) / (1 + s / p2)
        assert abs(1 + kq * g1 + g1 * g2) < 1e-9 * (1 + abs(kq * g1) + abs(g1 * g2))


def random_case(rng):
    wu1, wu2 = WN * 10 ** rng.uniform(-0.2, 0.2, 2)
    kq = rng.choice([1.0] * 18 + [0.0, -1.0]) * 10 ** rng.uniform(-1.5, 0.5)
    p1 = WN * 10 ** rng.uniform(0, 2.5)
    p2 = INF if rng.uniform() < 0.1 else p1 * 10 ** rng.uniform(-0.5, 0.5)
    a1, a2 = (INF if rng.uniform() < 0.3 else 10 ** rng.uniform(1, 4) for _ in range(2))
    z1, z2 = (rng.choice([INF, 1.0, -1.0]) * WN * 10 ** rng.uniform(0, 2.5) for _ in range(2))
    return r.loop_poly(wu1, wu2, kq, p1, p2, a1, a2, z1, z2)


def test_stable_equals_numpy_roots_over_500_cases():
    rng = np.random.default_rng(2024)
    counts = {True: 0, False: 0, "near": 0}
    for _ in range(500):
        c = random_case(rng)
        top = max(np.roots(c), key=lambda x: x.real)
        if abs(top.real) <= 1e-9 * abs(top):
            counts["near"] += 1
            continue
        assert r.stable(c) == (top.real < 0), c
        counts[r.stable(c)] += 1
    assert counts[True] >= 150 and counts[False] >= 150 and counts["near"] <= 2, counts


# ---------------------------------------------------------------- THE BOUND
def test_bound_is_9_9_wn_at_q_5():
    assert r.p_min(WN, WN, 0.2, INF, INF, INF, INF) == pytest.approx(9.9 * WN, rel=1e-6)
    assert r.p_min_ideal(WN, 5.0) == pytest.approx(9.9 * WN, rel=1e-12)
    assert r.stable(r.loop_poly(WN, WN, 0.2, 9.9 * 1.001 * WN, 9.9 * 1.001 * WN))
    assert not r.stable(r.loop_poly(WN, WN, 0.2, 9.9 * 0.999 * WN, 9.9 * 0.999 * WN))
    assert not r.stable(r.loop_poly(WN, WN, -0.2, 1e3 * WN, 1e3 * WN))   # kq's sign
    assert r.margin(params()) == pytest.approx(2.0, rel=1e-6)
    assert r.margin(params(p1=5 * WN, p2=5 * WN)) == pytest.approx(5 / 9.9, rel=1e-6)


@pytest.mark.parametrize("q", [0.7, 2.0, 5.0, 10.0, 30.0])
def test_closed_form_equals_bisection(q):
    assert r.p_min(WN, WN, 1 / q, INF, INF, INF, INF) == pytest.approx(r.p_min_ideal(WN, q), rel=1e-6)


def test_no_bound_at_low_q_or_without_damping():
    with pytest.raises(ValueError):            # Q < 1/2: stable at every p
        r.p_min(WN, WN, 1 / 0.4, INF, INF, INF, INF)
    assert r.margin(params(kq=2.5, p1=0.1 * WN, p2=0.1 * WN)) == INF
    with pytest.raises(ValueError):            # kq = 0: no p makes it stable
        r.p_min(WN, WN, 0.0, INF, INF, INF, INF)
    assert r.margin(params(kq=0.0)) == 0.0


def test_finite_a_lowers_and_rhp_zero_raises_the_bound():
    assert r.p_min(WN, WN, 0.2, 100, 100, INF, INF) < 9.9 * WN * 0.95
    assert r.p_min(WN, WN, 0.2, INF, INF, -20 * WN, -20 * WN) > 9.9 * WN * 1.5


def test_damping_shares_integrator_1s_pole():
    """One lag pole p. In integrator 1, which gm_q shares: times p, s^3 + p s^2 + kq wn p s
    + wn^2 p, stable <=> p kq wn p > wn^2 p <=> p > Q wn. In integrator 2 only: s^3 +
    (p + kq wn) s^2 + kq wn p s + wn^2 p, stable <=> p > (Q - 1/Q) wn = 4.8 wn at Q = 5."""
    assert r.margin(params(p1=10 * WN, p2=INF)) == pytest.approx(2.0, rel=1e-6)
    assert r.margin(params(p1=INF, p2=9.6 * WN)) == pytest.approx(2.0, rel=1e-6)


def test_unequal_poles_keep_their_ratio():
    m = r.margin(params(p1=30 * WN, p2=15 * WN))
    pb = 30 * WN / m
    assert r.p_min(WN, WN, 0.2, INF, INF, INF, INF, p1_over_p2=2.0) == pytest.approx(pb, rel=1e-6)
    assert 9.9 * WN < pb < 2 * 9.9 * WN       # p2 = pb/2 alone would need 9.9 wn


# ---------------------------------------------------------------- PUBLISHED CASE
def table2():
    with open(os.path.join(HERE, "fixtures", "bakken_choma_table2.toml"), "rb") as f:
        return tomllib.load(f)


@pytest.mark.parametrize("run", table2()["run"], ids=lambda x: "%g_at_%g" % (x["bw_hz"], x["fn_hz"]))
def test_bakken_choma_table2(run):
    t = table2()
    for a in (INF, t["a_dc"]):
        c = r.loop_poly(run["fn_hz"], run["fn_hz"], 1 / t["q"], run["bw_hz"], run["bw_hz"], a, a)
        assert r.stable(c) == run["stable"]
    top = max(np.roots(c) / 1e6, key=lambda x: x.real)     # Hz-scaled: roots in MHz
    assert abs(top.imag) == pytest.approx(run["pole_mhz"][1], rel=0.01)
    if run["stable"]:
        assert top.real == pytest.approx(run["pole_mhz"][0], rel=0.05)


# ---------------------------------------------------------------- A NET LEAD (REVIEW F4)
def test_net_lead_stabilises_below_the_bound():
    lead = params(p1=5 * WN, p2=5 * WN, z1=4 * WN, z2=4 * WN)
    assert not r.stable(r.loop_poly(WN, WN, 0.2, 5 * WN, 5 * WN))
    assert r.stable(r.loop_poly(WN, WN, 0.2, 5 * WN, 5 * WN, z1=4 * WN, z2=4 * WN))
    m = r.margin(lead)
    assert m > 1.5                              # the bound falls from 9.9 wn to below z
    for f, sign in ((1.001, -1), (0.999, 1)):   # numpy.roots cross there
        c = r.loop_poly(WN, WN, 0.2, f * 5 * WN / m, f * 5 * WN / m, z1=4 * WN, z2=4 * WN)
        assert sign * max(np.roots(c).real) > 0


# ---------------------------------------------------------------- MORE THAN ONE CROSSING (REVIEW H1)
MHZ = 2 * math.pi * 1e6
H1_FILE = os.path.join(HERE, "cases", "routh_h1.txt")     # fitted tt, p2 x 0.02
H1 = {k: v for k, v in r.read_params(H1_FILE).items() if not k.startswith("vl")}


def top_real(p, k):
    """Largest real part of the loop's roots with both lag poles times k (numpy.roots)."""
    g = {n: p[n] for n in ("wu1", "wu2", "kq", "a1", "a2", "z1", "z2")}
    return max(np.roots(r.loop_poly(**g, p1=k * p["p1"], p2=k * p["p2"])).real)


def first_unstable(p, decades=3, per_decade=2000):
    """Scale of both poles at the first unstable root on a fine scan down from 1."""
    for k in np.logspace(0, -decades, int(decades * per_decade) + 1):
        if top_real(p, k) > 0:
            return k
    return None


def test_h1_fitted_set_with_p2_lowered_has_a_finite_margin():
    """Stable today, unstable from about 0.54 times both poles down past p1 = 0.4 MHz;
    the old bracket saw it stable at 1e-3 wn and returned inf."""
    assert top_real(H1, 1.0) < 0
    assert top_real(H1, 0.4) / MHZ == pytest.approx(0.30, abs=0.01)
    assert top_real(H1, 0.4 / 3913) > 0                       # p1 = 0.4 MHz: still unstable
    m = r.margin(H1)
    assert 1.5 < m < 2.0
    k = first_unstable(H1)
    assert k <= 1 / m <= k * 10 ** (1 / 2000)
    assert r.p_min(*(H1[n] for n in ("wu1", "wu2", "kq", "a1", "a2", "z1", "z2")),
                   p1_over_p2=H1["p1"] / H1["p2"]) == pytest.approx(H1["p1"] / m, rel=1e-6)
    out = run_cli(H1_FILE)
    assert out.returncode == 0
    assert float(out.stdout.split("rh_margin =")[1].split()[0]) == pytest.approx(m, rel=1e-5)
    assert float(out.stdout.split("p_min_mhz =")[1]) == pytest.approx(3913 / m, rel=1e-3)


def test_two_crossings_give_the_upper_one():
    """A = 5, ideal leads: stable above 2.9 wn, unstable down to 0.013 wn, stable again
    below; the scan from 20 wn stops at the upper crossing (the old bracket, stable at
    1e-3 wn, returned inf)."""
    p = params(p1=20 * WN, p2=20 * WN, a1=5.0, a2=5.0)
    assert top_real(p, 1.0) < 0 < top_real(p, 0.1 / 20) and top_real(p, 0.005 / 20) < 0
    m = r.margin(p)
    assert 20 / m == pytest.approx(2.886, rel=1e-3)
    k = first_unstable(p)
    assert k <= 1 / m <= k * 10 ** (1 / 2000)
    assert r.p_min(WN, WN, 0.2, 5.0, 5.0, INF, INF) == pytest.approx(20 * WN / m, rel=1e-6)
    # in the lower stable band the margin looks down only: nothing unstable below
    assert r.margin(params(p1=0.005 * WN, p2=0.005 * WN, a1=5.0, a2=5.0)) == INF


def test_stable_down_to_the_floor_is_inf_and_no_p_min():
    """A = 2: stable at every lag pole; margin inf says the whole scan down to
    FLOOR sqrt(wu1 wu2) was stable, and p_min has no bound to give."""
    p = params(a1=2.0, a2=2.0)
    assert first_unstable(p, decades=4.3, per_decade=200) is None
    assert r.margin(p) == INF
    with pytest.raises(ValueError, match="stable at every p"):
        r.p_min(WN, WN, 0.2, 2.0, 2.0, INF, INF)


@pytest.mark.parametrize("p1, p2", [(30, 15), (15, 30)])
def test_unequal_loops_in_both_orders(p1, p2):
    """Unequal wu, A, z and p, each order: the bound is where numpy.roots cross."""
    p = params(wu1=0.9 * WN, wu2=1.1 * WN, a1=40.0, a2=400.0, z1=60 * WN, z2=-80 * WN,
               p1=p1 * WN, p2=p2 * WN)
    m = r.margin(p)
    assert 1 < m < INF
    assert top_real(p, 1.001 / m) < 0 < top_real(p, 0.999 / m)
    q = dict(p, wu1=p["wu2"], wu2=p["wu1"], a1=p["a2"], a2=p["a1"], z1=p["z2"], z2=p["z1"])
    mq = r.margin(q)
    assert top_real(q, 1.001 / mq) < 0 < top_real(q, 0.999 / mq)


@pytest.mark.parametrize("bad", [dict(kq="0.2x"), dict(wu1=math.nan), dict(p2=-1.0), dict(z2=0.0),
                                 dict(kout=1.0)])
def test_garbled_dict_fails(bad):
    with pytest.raises(r.ParamError):
        r.margin(params(**bad))
    with pytest.raises(r.ParamError):
        r.margin({k: v for k, v in params().items() if k != "a2"})


@pytest.mark.parametrize("ratio", [0.0, -1.0, INF, math.nan])
def test_garbled_p_min_fails(ratio):
    with pytest.raises(ValueError):
        r.p_min(WN, WN, 0.2, INF, INF, INF, INF, p1_over_p2=ratio)
    with pytest.raises(ValueError):
        r.p_min(WN, math.nan, 0.2, INF, INF, INF, INF)


def test_undecided_is_an_error_not_a_pass(tmp_path):
    """kq = 0 and ideal poles: s^2 + wn^2, no verdict; margin and the script refuse."""
    p = params(kq=0.0, p1=INF, p2=INF)
    with pytest.raises(r.UndecidedError):
        r.margin(p)
    r.write_params(tmp_path / "p.txt", p)
    out = run_cli(tmp_path / "p.txt")
    assert out.returncode == 1 and "rh_margin" not in out.stdout and "marginal" in out.stderr


# ---------------------------------------------------------------- PARAMETER FILES
def test_write_read_round_trip(tmp_path):
    p = params(a1=300.0, z2=-7e9, kin=-0.5)
    r.write_params(tmp_path / "p.txt", p)
    back = r.read_params(tmp_path / "p.txt")
    assert back == {**p, "vl1": INF, "vl2": INF, "vlq": INF, "vlin": INF}
    assert "1e30" in (tmp_path / "p.txt").read_text()


def run_cli(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_cli_prints_margin(tmp_path):
    r.write_params(tmp_path / "p.txt", params())
    out = run_cli(tmp_path / "p.txt")
    assert out.returncode == 0
    assert "rh_margin = 2\n" in out.stdout
    assert float(out.stdout.split("p_min_mhz =")[1]) == pytest.approx(99.0, rel=1e-6)


GOOD = "\n".join("%s %s" % kv for kv in params().items())


@pytest.mark.parametrize("text", [
    None,                                       # missing file
    GOOD.replace("kq 0.2", "kq 0.2x"),          # not a number
    GOOD.replace("kq 0.2", "kq nan"),
    GOOD.replace("kq 0.2", "# kq 0.2"),         # missing key
    GOOD + "\nkq 0.3",                          # duplicate key
    GOOD + "\nkout 1",                          # unknown key
    GOOD.replace("kq 0.2", "kq -0.2"),
    GOOD.replace("a1 inf", "a1 0"),
    GOOD.replace("z1 inf", "z1 0"),
    GOOD.replace("kq 0.2", "kq 0.2 0.3"),
    "",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(r.ParamError):
        r.read_params(path)
    out = run_cli(path)
    assert out.returncode == 1 and "rh_margin" not in out.stdout and out.stderr
