"""emmtone_model: runs the real-number model (emmtone_filter.sv) in Icarus and measures it.

The model's bandpass response is read from one run: a Gaussian pulse (sigma 1 ns, so
nothing reaches the 1 GHz sampling's fold) in, the bp node out, H(f) = Y(f)/X(f) by
the DTFT of the two sampled records, on the same grid (400 points a decade, 3..40 MHz)
and with the same -3 dB edges as the transistors' AC (benches/bp_ac.inc).

    python3 model/emmtone_model.py PARAMS         prints fc_mhz, q, gain_db of the model
"""
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import emmtone_meas as meas  # noqa: E402  (the bandpass reading)
import routh  # noqa: E402  (the parameter file and the Routh-Hurwitz test)

SOURCES = [os.path.join(HERE, "emmtone_filter.sv"), os.path.join(HERE, "tb_emmtone_filter.sv")]
GRID = np.logspace(math.log10(3e6), math.log10(40e6), int(round(400 * math.log10(40 / 3))) + 1)


class ModelError(Exception):
    """The model could not be built, run or measured."""


def build(workdir):
    """Compile the model and its testbench with Icarus into workdir; returns the image."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = os.path.join(workdir, "emmtone_filter.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("iverilog failed:\n" + r.stdout + r.stderr)
    return image


def run(params_path, workdir, mode="pulse", tstop=3e-6, amp=1e-3, f1=9.8e6, f2=10.2e6,
        image=None):
    """Run the model; returns columns t, vin, vbp, vlp. A parameter file that the model
    refuses, a crash or a missing output raises ModelError."""
    image = image or build(workdir)
    out = os.path.join(workdir, "model_%s.dat" % mode)
    if os.path.exists(out):
        os.remove(out)
    args = ["vvp", "-n", image, "+params=%s" % params_path, "+out=%s" % out,
            "+mode=%s" % mode, "+tstop=%.9g" % tstop, "+amp=%.9g" % amp,
            "+f1=%.9g" % f1, "+f2=%.9g" % f2]
    r = subprocess.run(args, capture_output=True, text=True)
    # vvp exits 0 after $fatal in some versions: read its words too
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or not os.path.isfile(out):
        raise ModelError("the model run failed:\n" + r.stdout + r.stderr)
    try:
        d = np.loadtxt(out, ndmin=2)
    except ValueError as err:
        raise ModelError("garbled model output %s: %s" % (out, err)) from err
    if d.shape[0] < 100 or d.shape[1] != 4 or not np.all(np.isfinite(d)):
        raise ModelError("model output %s has shape %s or a non-finite value" % (out, d.shape))
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def growing(t, y, t_from):
    """True if y after t_from still grows: its peak over the last third of the run
    exceeds its peak over the third before it (a stable loop's pulse response decays)."""
    late = t >= t_from
    tt, yy = t[late], np.abs(y[late])
    if tt.size < 30:
        raise ModelError("too short a record after %g s" % t_from)
    third = (tt[-1] - tt[0]) / 3
    mid = yy[(tt >= tt[0] + third) & (tt < tt[0] + 2 * third)]
    end = yy[tt >= tt[0] + 2 * third]
    return bool(end.max() > mid.max())


def response(t, x, y, f=GRID):
    """H(f) = Y(f)/X(f) from sampled records, by the DTFT at the frequencies f. The
    records must hold the whole response: y over its last 5 % under 1e-6 of its peak."""
    y = np.asarray(y)
    if np.max(np.abs(y[-max(1, y.size // 20):])) > 1e-6 * np.max(np.abs(y)):
        raise ModelError("the response has not died away by the end of the record")
    e = np.exp(-2j * math.pi * np.outer(f, t))
    den = e @ x
    if np.any(np.abs(den) == 0):
        raise ModelError("the input has no energy at a frequency of the grid")
    return (e @ y) / den


def bp_figures(f, h):
    """fc (Hz), Q and peak gain (dB) of a response, by emmtone_meas.bandpass_figures (the
    transistors' reading); its refusal is the model's."""
    try:
        return meas.bandpass_figures(f, np.abs(np.asarray(h)))
    except meas.MeasureError as err:
        raise ModelError(str(err)) from err


def measure(params_path, workdir, image=None, tstop=3e-6):
    """The model's fc (Hz), Q and peak gain (dB) from its pulse response; an unstable
    loop, or a response still ringing at tstop, raises ModelError."""
    t, x, y, _ = run(params_path, workdir, "pulse", tstop=tstop, image=image)
    if growing(t, y, 0.2e-6):
        raise ModelError("the model's pulse response grows: the loop is unstable")
    return bp_figures(GRID, response(t, x, y))


def main(argv):
    if len(argv) != 2:
        raise ModelError("usage: emmtone_model.py PARAMS")
    routh.read_params(argv[1])
    with tempfile.TemporaryDirectory() as d:
        fc, q, g = measure(os.path.abspath(argv[1]), d)
    print("fc_mhz = %.5f" % (fc / 1e6))
    print("q = %.5f" % q)
    print("gain_db = %.4f" % g)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, ValueError) as err:
        print("emmtone_model: %s" % err, file=sys.stderr)
        sys.exit(1)
