"""Routh-Hurwitz stability of emmtone's two-integrator loop and its margin in the lag poles.

The loop (Tow-Thomas, gm-C): bp = N1 L1 (kin in - kq bp - lp), lp = N2 L2 bp, all in rad/s.
"""
import math
import pathlib
import sys

import numpy as np

INF = math.inf
IDEAL = 1e30      # a parameter file writes an ideal value as this or larger
TOL = 1e-12       # a Routh element below TOL of its row's terms is zero
REQUIRED = ("wu1", "wu2", "kq", "kin", "a1", "a2", "p1", "p2", "z1", "z2")
OPTIONAL = ("vl1", "vl2", "vlq", "vlin")


class ParamError(ValueError):
    """A parameter file or dict that is missing, garbled or out of range."""


class UndecidedError(ArithmeticError):
    """A zero in the Routh array's first column: marginal, no verdict."""


# THE LOOP AND THE ROUTH TEST
def loop_poly(wu1, wu2, kq, p1=INF, p2=INF, a1=INF, a2=INF, z1=INF, z2=INF):
    """Characteristic polynomial in s (rad/s), highest power first, made monic; leading
    zeros from ideal poles and zeros dropped. A, p, z may be inf (ideal); z < 0 is a
    right-half-plane zero."""
    def one_plus(w):                     # 1 + s/w; w = inf gives a leading 0
        return np.array([1.0 / w, 1.0])
    # N_i = wu_i (1 + s/z_i)/(s + wu_i/A_i), L_i = 1/(1 + s/p_i), gm_q shares L1:
    # 1 + kq N1 L1 + N1 L1 N2 L2 = 0 times D1 D2, D_i = (s + wu_i/A_i)(1 + s/p_i), is
    # D1 D2 + kq wu1 (1 + s/z1) D2 + wu1 wu2 (1 + s/z1)(1 + s/z2) = 0
    d1 = np.polymul([1.0, wu1 / a1], one_plus(p1))
    d2 = np.polymul([1.0, wu2 / a2], one_plus(p2))
    c = np.polyadd(np.polyadd(np.polymul(d1, d2), kq * wu1 * np.polymul(one_plus(z1), d2)),
                   wu1 * wu2 * np.polymul(one_plus(z1), one_plus(z2)))
    c = np.trim_zeros(c, "f")
    return c / c[0]


def routh_array(coeffs):
    """Routh array, one row a power from s^n down, padded with zeros. The frequency is first
    scaled, s = w0 x with w0 = |a_0/a_n|^(1/n), the coefficients divided by their largest and
    the leading one made positive: the first column's signs are the polynomial's.
    Raises UndecidedError on a zero in the first column (|x| <= TOL of its row's terms)."""
    a = np.trim_zeros(np.asarray(coeffs, dtype=float).ravel(), "f")
    if a.size < 2 or not np.all(np.isfinite(a)):
        raise ValueError("not a finite polynomial of order >= 1: %r" % (coeffs,))
    n = a.size - 1
    if a[-1] == 0:
        raise UndecidedError("a root at s = 0")
    a = a * (abs(a[-1] / a[0]) ** (1.0 / n)) ** np.arange(n, -1, -1)
    a = np.sign(a[0]) * a / np.max(np.abs(a))
    m = n // 2 + 1
    r = np.zeros((n + 1, m + 1))          # a spare zero column to look one ahead
    r[0, :len(a[0::2])] = a[0::2]
    r[1, :len(a[1::2])] = a[1::2]
    r[1, np.abs(r[1]) <= TOL] = 0.0
    for i in range(1, n + 1):
        if i >= 2:
            top, low = r[i - 2], r[i - 1]
            left, right = low[0] * top[1:], top[0] * low[1:]
            new = (left - right) / low[0]
            terms = np.max(np.abs(left) + np.abs(right)) / abs(low[0])
            new[np.abs(new) <= TOL * terms] = 0.0
            r[i, :m] = new
        if r[i, 0] == 0:
            raise UndecidedError("zero in the first column, row s^%d: marginal" % (n - i))
    return r[:, :m]


def stable(coeffs):
    """True when every first-column element of the Routh array is > 0."""
    return bool(np.all(routh_array(coeffs)[:, 0] > 0))


# THE BOUND IN THE LAG POLES
FLOOR, CEILING = 1e-3, 1e6    # the scan's span in p, times sqrt(wu1 wu2)
GRID = 50                     # scan points a decade, 4.7 % apart in p


def _verdict(g, r1, r2):
    """stable(p): the loop with lag poles p r1, p r2; UndecidedError names the p."""
    def ok(p):
        try:
            return stable(loop_poly(**g, p1=p * r1, p2=p * r2))
        except UndecidedError as e:
            raise UndecidedError("%s at p = %.6g rad/s" % (e, p)) from None
    return ok


def _scan_down(ok, top, floor):
    """The highest p below top, where ok(top) holds, at which the loop is not stable: a
    walk down a log grid anchored at top, GRID points a decade, to floor (the last point),
    then bisection between the last stable point and the first unstable one. 0.0 when every
    grid point down to floor is stable. An undecided grid point raises UndecidedError."""
    step = math.log(10.0) / GRID
    hi, end = math.log(top), math.log(floor)
    while hi > end:
        lo = max(hi - step, end)
        if not ok(math.exp(lo)):
            break
        hi = lo
    else:
        return 0.0
    while hi - lo > 1e-10:
        mid = 0.5 * (lo + hi)
        try:
            up = ok(math.exp(mid))
        except UndecidedError:      # a root on the axis inside the step: not stable
            up = False
        lo, hi = (lo, mid) if up else (mid, hi)
    return math.exp(0.5 * (lo + hi))


def p_min(wu1, wu2, kq, a1, a2, z1, z2, p1_over_p2=1.0):
    """Lag pole p1 at the highest Routh-Hurwitz crossing, p2 = p1/p1_over_p2 scaled with it
    (rad/s): the loop is stable at every grid point from there up to CEILING sqrt(wu1 wu2).
    Raises ValueError when there is no bound in the scan: stable at every point down to
    FLOOR sqrt(wu1 wu2) (e.g. a net lead, or Q <= 1/2) or unstable at the ceiling."""
    if not (0 < p1_over_p2 < INF):
        raise ValueError("p1_over_p2 must be positive and finite, got %r" % p1_over_p2)
    g = check_params(dict(wu1=wu1, wu2=wu2, kq=kq, kin=0.0, a1=a1, a2=a2, p1=1.0, p2=1.0,
                          z1=z1, z2=z2))
    g = {k: g[k] for k in ("wu1", "wu2", "kq", "a1", "a2", "z1", "z2")}
    ok = _verdict(g, 1.0, 1.0 / p1_over_p2)
    w0 = math.sqrt(wu1 * wu2)
    if not ok(CEILING * w0):
        raise ValueError("no bound: unstable at p = %g sqrt(wu1 wu2)" % CEILING)
    p = _scan_down(ok, CEILING * w0, FLOOR * w0)
    if p == 0.0:
        raise ValueError("no bound: stable at every p down to %g sqrt(wu1 wu2)" % FLOOR)
    return p


def p_min_ideal(wn, q):
    """Closed form of the bound, ideal A and z: wn (4Q - 1/Q)/2; 0 for Q <= 1/2."""
    # p1 = p2 = p, wu1 = wu2 = wn, kq = 1/Q; times p^2 the loop is s^4 + 2p s^3
    # + (p^2 + wn p/Q) s^2 + (wn p^2/Q) s + wn^2 p^2; its Routh column's one sign that can
    # change, wn p^2/Q - 2 wn^2 p^2/(p + wn/(2Q)), is > 0 <=> 2p/wn > 4Q - 1/Q: (38) in
    # Bakken and Choma, "Stability of a Continuous-Time State Variable Filter with Op-amp
    # and OTA-C Integrators", Section IV.A, with their BW as p
    return max(0.0, wn * (4 * q - 1 / q) / 2)


def _bound_of(params):
    """(p, p at the bound) of the pole margin() refers to: p1, or p2 if p1 is ideal. Both
    poles scaled together from today's. Stable today: the bound is the highest p below
    today's at which the loop is not stable (_scan_down from today's p), 0.0 if stable at
    every grid point down to FLOOR sqrt(wu1 wu2). Unstable today: the bound is the highest
    unstable p, scanning down from CEILING sqrt(wu1 wu2), inf if unstable there."""
    g = {k: params[k] for k in ("wu1", "wu2", "kq", "a1", "a2", "z1", "z2")}
    p1, p2 = params["p1"], params["p2"]
    if math.isinf(p1) and math.isinf(p2):
        return INF, (0.0 if stable(loop_poly(**g)) else INF)
    ref = p1 if math.isfinite(p1) else p2
    ok = _verdict(g, p1 / ref, p2 / ref)
    w0 = math.sqrt(g["wu1"] * g["wu2"])
    if ok(ref):
        return ref, _scan_down(ok, ref, min(ref, FLOOR * w0))
    if ref >= CEILING * w0 or not ok(CEILING * w0):
        return ref, INF
    return ref, _scan_down(ok, CEILING * w0, ref)


def margin(params):
    """Today's lag pole over the bound, both poles scaled together (p1/p_b, or p2/p_b if p1
    is ideal). params: a dict with wu1 wu2 kq kin p1 p2 a1 a2 z1 z2 (kin unused here).
    > 1: stable, and the poles may fall by this factor before the loop turns unstable.
    < 1: unstable; the poles must rise by 1/margin to be stable at every grid point up to
    CEILING sqrt(wu1 wu2). 0.0: unstable at the ceiling (or ideal poles, unstable loop).
    math.inf: stable at every grid point from today's poles down to FLOOR sqrt(wu1 wu2)
    (e.g. a net lead, Q <= 1/2), or ideal poles and a stable loop; the scan holds nothing
    below the floor nor in an unstable band narrower than its step.
    Raises UndecidedError when a grid point, or today's poles, give no Routh verdict."""
    return _ratio(*_bound_of(check_params(params)))


def _ratio(ref, pb):
    return INF if pb == 0.0 else 0.0 if pb == INF else ref / pb


# PARAMETER FILES
def check_params(params, where="params"):
    """A copy of params with the optional keys filled (inf), or ParamError."""
    unknown, missing = set(params) - set(REQUIRED + OPTIONAL), set(REQUIRED) - set(params)
    if unknown or missing:
        raise ParamError("%s: unknown key(s) [%s], missing key(s) [%s]"
                         % (where, " ".join(sorted(unknown)), " ".join(sorted(missing))))
    try:
        out = {k: float(params.get(k, INF)) for k in REQUIRED + OPTIONAL}
    except (TypeError, ValueError) as e:
        raise ParamError("%s: %s" % (where, e)) from None
    for k, v in out.items():
        ok = {"wu1": 0 < v < INF, "wu2": 0 < v < INF, "kq": 0 <= v < INF,
              "kin": math.isfinite(v), "z1": v != 0, "z2": v != 0}.get(k, v > 0)
        if math.isnan(v) or not ok:
            raise ParamError("%s: %s = %r out of range" % (where, k, v))
    return out


def read_params(path):
    """Parameters from lines 'name value' ('#' starts a comment); a value of 1e30 or more
    (z: of magnitude) is ideal, math.inf. Raises ParamError on any fault."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise ParamError("%s: %s" % (path, getattr(e, "strerror", None) or e)) from e
    out = {}
    for n, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ParamError("%s:%d: want 'name value', got %r" % (path, n, line.strip()))
        key, word = words
        if key in out:
            raise ParamError("%s:%d: %s given twice" % (path, n, key))
        try:
            v = float(word)
        except ValueError:
            raise ParamError("%s:%d: %s = %r is not a number" % (path, n, key, word)) from None
        big = abs(v) if key in ("z1", "z2") else v
        out[key] = INF if big >= IDEAL else v
    return check_params(out, path)


HEADER = """\
# emmtone loop parameters (model/routh.py, the real-number model): name value
# wu1 wu2   integrators' unity-gain frequency gm/C, rad/s
# kq kin    damping gain (1/Q at wu1 = wu2) and input gain, V/V
# a1 a2     integrators' DC gain, V/V
# p1 p2     lag pole of each integrator's transconductors (gm_q shares p1), rad/s
# z1 z2     lead zero of each node, rad/s (negative: right-half plane)
# vl1 vl2 vlq vlin  linear range of gm1, gm2, gm_q, gm_in, V
# 1e30 stands for an ideal (infinite) value.
"""


def write_params(path, params):
    """Write params as read_params reads them, inf as 1e30."""
    p = check_params(params)
    with open(path, "w") as f:
        f.write(HEADER)
        for k in REQUIRED + OPTIONAL:
            f.write("%-5s %s\n" % (k, "1e30" if math.isinf(p[k]) else repr(p[k])))


# COMMAND LINE
def main(argv):
    """routh.py PARAMFILE: rh_margin and p_min_mhz (p1, or p2 if p1 is ideal, at the bound);
    exit 1, no margin, on a garbled file or an undecided Routh verdict."""
    try:
        if len(argv) != 2:
            raise ValueError("usage: routh.py PARAMFILE")
        ref, pb = _bound_of(read_params(argv[1]))
    except (ValueError, ArithmeticError) as e:
        print("routh.py: %s" % e, file=sys.stderr)
        return 1
    print("rh_margin = %.6g" % _ratio(ref, pb))
    if pb == 0.0:
        print("p_min_mhz: none, stable at every grid point down to %g sqrt(wu1 wu2)" % FLOOR)
    elif pb == INF:
        print("p_min_mhz: none, unstable at %g sqrt(wu1 wu2)" % CEILING)
    else:
        print("p_min_mhz = %.6g" % (pb / (2 * math.pi * 1e6)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
