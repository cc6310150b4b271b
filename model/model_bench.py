"""model testbench: the real-number model against the transistors, at one corner.

signoff runs it once a corner (bench "model" in signoff/emmtone.toml, cells emmtone_bias
and emmtone_core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, folder $SIGNOFF_DIR).
One ngspice deck: the trim search and the whole IP's AC (the transistors' fc and Q),
the pole frame's in-place runs (each integrator's A, wd, p, z; gm1, gm2, gm_in), and DC
ramps of each transconductor with both nodes held (its linear range vl). The fitted
parameters go into params.txt; the model (Icarus) runs from them, and its fc and Q are
measured as the transistors' are, on the same frequencies. Prints fc_err_pct and
q_err_pct as magnitudes; exits 1 if a simulation, a fit or the model fails.
"""
import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import emmtone_meas as meas  # noqa: E402
import emmtone_model as model  # noqa: E402
import routh  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""

# After the pole frame's runs (its last leaves rb and rl at 1 mOhm, every AC off): each
# transconductor's large-signal curve, both nodes held, from slow ramps of 0.5 V in 2 us
# (the nodes' capacitance draws a constant 0.75 uA, which the fit's even terms take):
# 0..2 us lp (gm1 into bp), 2..4 us bp (gm2 into lp, gm_q into bp), 4..6 us the inputs.
RAMPS = """.control
alter @vl[pwl] = [ 0 -0.25 2u 0.25 2.001u 0 6u 0 ]
alter @vb[pwl] = [ 0 0 2u 0 2.001u -0.25 4u 0.25 4.001u 0 6u 0 ]
alter @vpip[pwl] = [ 0 1.0 4u 1.0 4.001u 0.875 6u 1.125 ]
tran 2n 6u 0 2n
let vlpd = v(plp) - v(pln)
let vbpd = v(pbp) - v(pbn)
let vind = v(pinp) - v(pinn)
let ib = i(vb)
let il = i(vl)
wrdata ramps.txt vlpd vbpd vind ib il
.endc
"""

# The whole IP's response at the held code, 1 V differential at the source.
IP_AC = """.control
ac dec 400 3e6 40e6
let hip = v(outp) - v(outn)
let hipr = real(hip)
let hipi = imag(hip)
wrdata ip_ac.txt hipr hipi
.endc
"""


def need(name):
    v = os.environ.get(name)
    if not v:
        raise meas.MeasureError("%s is not set: run through signoff" % name)
    return v


def inc(path):
    return ".include %s\n" % os.path.join(ROOT, path)


def deck(header, netlist):
    """The testbench's one deck. The IP's frame is benches/ip_frame.inc less its include of
    the core's hand-written level: the extracted core comes from $SIGNOFF_NETLIST."""
    frame = []
    dropped = 0
    for line in open(os.path.join(ROOT, "benches", "ip_frame.inc")):
        if line.lower().startswith(".include") and line.rstrip().endswith("spice/emmtone_core.spice"):
            dropped += 1
            continue
        frame.append(line.replace("$ROOT", ROOT))
    if dropped != 1:
        raise meas.MeasureError("ip_frame.inc no longer includes the core's level once")
    return ("model: in-place fits and the whole IP's AC for the real-number model\n"
            ".include %s\n.include %s\n" % (header, netlist)
            + "vdd vdd 0 {vdd}\n"
            "vsp src_p 0 dc 1.0 ac 0.5\nvsn src_n 0 dc 1.0 ac -0.5\n"
            + "".join(frame) + inc("benches/trim_search.inc") + IP_AC
            + inc("benches/pole_frame.inc") + inc("benches/pole_cal_cells.inc")
            + "x_pbias vdd 0 pnb pvcm emmtone_bias\n" + RAMPS + ".end\n")


# key: (ramp window, column pair of its v, column of its current)
RAMP_WINDOWS = {"vl1": (0, 0, 7), "vl2": (1, 1, 9), "vlq": (1, 1, 7), "vlin": (2, 2, 7)}


def linear_ranges(path):
    """Each transconductor's linear range vl from ramps.txt (columns t and value for
    v(lp), v(bp), v(in), i(vb), i(vl)): i(v) = g vl tanh(v/vl) = g (v - v^3/(3 vl^2) + ...),
    so vl = sqrt(-c1/(3 c3)) from a fit c0 + c1 v + ... + c5 v^5 over |v| <= 0.2 V in its
    2 us window (the first 0.1 us left out, where the previous ramp lets go). A curve
    that does not compress (c3 c1 >= 0) has no finite vl: inf."""
    a = meas.read_wrdata(path, 5)
    t = a[:, 0]
    out = {}
    for key, (w0, vcol, icol) in RAMP_WINDOWS.items():
        v, i = a[:, 2 * vcol + 1], a[:, icol]
        keep = (t >= (2 * w0 + 0.1) * 1e-6) & (t <= (2 * w0 + 2) * 1e-6) & (np.abs(v) <= 0.2)
        if np.count_nonzero(keep) < 40 or v[keep].min() > -0.15 or v[keep].max() < 0.15:
            raise meas.MeasureError("%s: the ramp for %s does not span +-0.15 V" % (path, key))
        c = np.polynomial.polynomial.polyfit(v[keep], i[keep], 5)
        if c[1] == 0:
            raise meas.MeasureError("%s: no transconductance for %s" % (path, key))
        out[key] = math.inf if c[3] * c[1] >= 0 else math.sqrt(-c[1] / (3 * c[3]))
    return out


def main():
    d = need("SIGNOFF_DIR")
    deck_path = os.path.join(d, "model.sp")
    with open(deck_path, "w") as fh:
        fh.write(deck(need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST")))
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    r = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "model.sp"], cwd=d,
                       capture_output=True, text=True)
    log = open(os.path.join(d, "ngspice.log")).read() if os.path.isfile(os.path.join(d, "ngspice.log")) else ""
    if r.returncode != 0 or "rror" in log:
        bad = [ln for ln in log.splitlines() if "rror" in ln][:5]
        raise meas.MeasureError("ngspice failed (exit %d): %s" % (r.returncode, " | ".join(bad)))

    params = meas.loop_params(d)
    params.update(linear_ranges(os.path.join(d, "ramps.txt")))
    ppath = os.path.join(d, "params.txt")
    routh.write_params(ppath, params)

    ip = meas.read_wrdata(os.path.join(d, "ip_ac.txt"), 2)
    f = ip[:, 0]
    h_t = ip[:, 1] + 1j * ip[:, 3]
    fc_t, q_t, g_t = model.bp_figures(f, h_t)

    t, x, y, _ = model.run(ppath, d, "pulse")
    if model.growing(t, y, 0.2e-6):
        raise model.ModelError("the model's pulse response grows: the loop is unstable")
    h_m = model.response(t, x, y, f)
    fc_m, q_m, g_m = model.bp_figures(f, h_m)

    w = 2 * math.pi * 1e6
    print("fc_mhz = %.4f" % (fc_t / 1e6))
    print("q = %.4f" % q_t)
    print("gain_db = %.3f" % g_t)
    print("model_fc_mhz = %.4f" % (fc_m / 1e6))
    print("model_q = %.4f" % q_m)
    print("model_gain_db = %.3f" % g_m)
    print("fc_err_pct = %.4f" % abs(100 * (fc_m - fc_t) / fc_t))
    print("q_err_pct = %.4f" % abs(100 * (q_m - q_t) / q_t))
    k = int(np.argmin(np.abs(f - fc_t)))
    print("phase_err_deg_at_fc = %.3f" % abs(math.degrees(np.angle(h_m[k] / h_t[k]))))
    print("rh_margin = %.3f" % routh.margin(params))
    for key in ("wu1", "wu2", "p1", "p2", "z1", "z2"):
        print("%s_mhz = %.4g" % (key, params[key] / w))
    for key in ("a1", "a2", "kq", "kin", "vl1", "vl2", "vlq", "vlin"):
        if math.isfinite(params[key]):
            print("%s = %.4g" % (key, params[key]))
        else:
            print("%s: no compression within 0.2 V, linear in the model" % key)


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, model.ModelError, ValueError, ArithmeticError, OSError) as err:
        print("model testbench: %s" % err, file=sys.stderr)
        sys.exit(1)
