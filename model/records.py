"""Records too long for CI, made with the real-number model (`make model-records`).

    python3 model/records.py PARAMS RUN_NAME IM3_TT OUT_MD

PARAMS is the params.txt that the model testbench wrote at one corner; RUN_NAME names that
run; IM3_TT is the transistors' im3_dbc at the same corner (im3 testbench) or "none".
Writes OUT_MD (doc/model-records.md) and its plots (doc/datasheet/im3_vs_level.png with
its caption for the datasheet, doc/model/spectrum.png). Each record's failures are written down with the rest.
"""
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import emmtone_meas as meas  # noqa: E402
import emmtone_model as model  # noqa: E402
import routh  # noqa: E402

LEVELS_MV = [5, 10, 25, 50, 100, 200]      # peak per tone, differential; the im3 testbench: 25
SCALES = [0.25, 0.5, 1.0, 2.0, 4.0]        # fc and Q against each integrator's A
POLE_SCALES = [0.02, 0.05, 0.2, 1.0, 5.0]  # ... and lag pole, one at a time and both
JOBS = 4


def im3_at(params_path, level, image, workdir):
    """IM3 (dBc) of the model's bp output for two tones of `level` V peak at 9.8 and
    10.2 MHz, over the im3 testbench's coherent window 3..8 us."""
    t, _, y, _ = model.run(params_path, workdir, "tones", tstop=8e-6, amp=level, image=image)
    return meas.im3_dbc(t, y, 9.8e6, 10.2e6, 3e-6, 8e-6)


def spectrum(params_path, level, image, workdir, tstop=40e-6, t0=8e-6):
    """One-sided amplitude spectrum (dBV) of the bp output for the two-tone input, Hann
    window over t0..tstop: frequencies and levels."""
    t, _, y, _ = model.run(params_path, workdir, "tones", tstop=tstop, amp=level, image=image)
    keep = t >= t0
    y = y[keep] - np.mean(y[keep])
    w = np.hanning(y.size)
    dt = t[1] - t[0]
    amp = 2 * np.abs(np.fft.rfft(y * w)) / np.sum(w)
    return np.fft.rfftfreq(y.size, dt), 20 * np.log10(np.maximum(amp, 1e-15))


def fc_q(params, workdir, image):
    """fc (MHz) and Q of the model at params, or the words of its failure."""
    path = os.path.join(workdir, "p.txt")
    routh.write_params(path, params)
    for tstop in (3e-6, 20e-6):             # a high Q rings longer than 3 us
        try:
            fc, q, _ = model.measure(path, workdir, image=image, tstop=tstop)
            return "%.4f" % (fc / 1e6), "%.4f" % q
        except model.ModelError as err:
            why = str(err).split(":")[-1].strip()
            if "died away" not in why:
                break
    return "fails", why


def margin_cell(params):
    """The RH margin column: routh.margin, its no-bound cases and failures in words."""
    try:
        m = routh.margin(params)
    except (ValueError, ArithmeticError) as err:   # garbled, or no Routh verdict
        return "fails (%s)" % err
    if m == math.inf:
        return "none: stable down to %g sqrt(wu1 wu2)" % routh.FLOOR
    if m == 0.0:
        return "0: unstable at %g sqrt(wu1 wu2)" % routh.CEILING
    return "%.2f" % m


def sweep_table(base, image, tmp):
    """Rows of (parameter, scale, value, fc, Q, RH margin), one parameter moved at a time."""
    jobs = []
    for key, scales in (("a1", SCALES), ("a2", SCALES), ("p1", POLE_SCALES), ("p2", POLE_SCALES)):
        for k in scales:
            jobs.append((key, k, dict(base, **{key: base[key] * k})))
    for k in (0.05, 0.02):                  # both poles: 0.02 puts them under the bound
        jobs.append(("p1, p2", k, dict(base, p1=base["p1"] * k, p2=base["p2"] * k)))
    dirs = [tempfile.mkdtemp(dir=tmp) for _ in jobs]
    with ThreadPoolExecutor(JOBS) as ex:
        res = list(ex.map(lambda j: fc_q(j[0][2], j[1], image), zip(jobs, dirs)))
    rows = []
    for (key, k, p), (fc, q) in zip(jobs, res):
        m = margin_cell(p)
        unit = 2 * math.pi * 1e6 if key.startswith("p") else 1.0
        rows.append((key, k, p[key.split(",")[0]] / unit, fc, q, m))
    return rows


def plot_im3(levels, im3, im3_tt, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ok = [(lv, v) for lv, v in zip(levels, im3) if v is not None]
    ax.semilogx([lv for lv, _ in ok], [v for _, v in ok], "o-", label="model, tt")
    if im3_tt is not None:
        ax.plot([25], [im3_tt], "s", color="C3", label="transistors, tt (im3 testbench)")
    ax.axhline(-40, color="k", ls="--", lw=1, label="limit -40 dBc (at 25 mV)")
    ax.set_xlabel("tone level, mV peak differential (each of 9.8, 10.2 MHz)")
    ax.set_ylabel("IM3, dBc")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("IM3 against tone level: real-number model (make model-records)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_spectrum(f, s, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    keep = f <= 40e6
    ax.plot(f[keep] / 1e6, s[keep], lw=0.8)
    ax.set_xlabel("frequency, MHz")
    ax.set_ylabel("bp output, dBV (Hann window, 32 us)")
    ax.set_ylim(max(-200, s[keep].max() - 160), s[keep].max() + 10)
    ax.grid(True, alpha=0.3)
    ax.set_title("Output spectrum, two tones of 25 mV: real-number model, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 5:
        raise model.ModelError("usage: records.py PARAMS RUN_NAME IM3_TT OUT_MD")
    params_path, run_name, im3_arg, out_md = argv[1:]
    base = routh.read_params(params_path)
    im3_tt = None if im3_arg == "none" else float(im3_arg)
    params_path = os.path.abspath(params_path)
    os.makedirs(os.path.join(ROOT, "doc", "datasheet"), exist_ok=True)
    os.makedirs(os.path.join(ROOT, "doc", "model"), exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        image = model.build(tmp)
        dirs = [tempfile.mkdtemp(dir=tmp) for _ in LEVELS_MV]

        def one(lv_d):
            try:
                return im3_at(params_path, lv_d[0] / 1e3, image, lv_d[1]), None
            except (model.ModelError, meas.MeasureError) as err:
                return None, str(err)
        with ThreadPoolExecutor(JOBS) as ex:
            im3 = list(ex.map(one, zip(LEVELS_MV, dirs)))
        f, s = spectrum(params_path, 0.025, image, tempfile.mkdtemp(dir=tmp))
        rows = sweep_table(base, image, tmp)

    plot_im3(LEVELS_MV, [v for v, _ in im3], im3_tt, os.path.join(ROOT, "doc", "datasheet", "im3_vs_level.png"))
    with open(os.path.join(ROOT, "doc", "datasheet", "im3_vs_level.caption.md"), "w") as fh:
        fh.write("Real-number model at tt (model/emmtone_filter.sv in Icarus), its parameters fitted"
                 " by the model testbench on the extracted core (%s); two tones at 9.8 and 10.2 MHz,"
                 " IM3 over 3..8 us as the im3 testbench measures it. The square: the transistors'"
                 " figure at 25 mV (im3 testbench, tt, extracted core). Made by `make model-records`"
                 " (model/records.py); doc/model-records.md has the table.\n" % run_name)
    plot_spectrum(f, s, os.path.join(ROOT, "doc", "model", "spectrum.png"))
    w = 2 * math.pi * 1e6
    spur = [(ff, lv) for ff, lv in zip(f, s) if ff <= 40e6]
    fund = max(lv for ff, lv in spur if abs(ff - 9.8e6) < 0.05e6)

    def near(fx):
        return max(lv for ff, lv in spur if abs(ff - fx) < 0.05e6) - fund
    lines = [
        "# Records made with the real-number model",
        "",
        "Generated by `make model-records` (model/records.py); do not edit by hand.",
        "Parameters: %s, written by the model testbench (`signoff sim signoff/emmtone.toml model"
        " --corner tt`, extracted core) in run %s." % (os.path.basename(params_path), run_name),
        "Model: model/emmtone_filter.sv in Icarus, step 5 ps.",
        "",
        "| parameter | value |", "|---|---|",
    ]
    for key in routh.REQUIRED + routh.OPTIONAL:
        v = base[key]
        txt = "ideal" if math.isinf(v) else ("%.4g MHz" % (v / w) if key[0] in "wpz" else "%.4g" % v)
        lines.append("| %s | %s |" % (key, txt))
    lines += ["", "## IM3 against tone level (full linearity of the model)", "",
              "Two tones at 9.8 and 10.2 MHz, each at the level given (differential peak at"
              " the model's input), IM3 over the coherent window 3..8 us as the im3 testbench"
              " measures it. The transistors' figure at 25 mV (im3 testbench, tt, extracted core):"
              " %s." % ("%.2f dBc" % im3_tt if im3_tt is not None else "not run"), "",
              "| level, mV | IM3, dBc (model) |", "|---|---|"]
    for lv, (v, err) in zip(LEVELS_MV, im3):
        lines.append("| %d | %s |" % (lv, "%.2f" % v if v is not None else "fails: " + err))
    lines += ["", "![IM3 against level](datasheet/im3_vs_level.png)", "",
              "## Output spectrum over a long window", "",
              "Two tones of 25 mV at 9.8 and 10.2 MHz, 40 us run, Hann window over 8..40 us"
              " (32 us, 31 kHz bins). Relative to the 9.8 MHz tone: products at 9.4 MHz"
              " %.1f dB, 10.6 MHz %.1f dB, 3rd harmonic 29.4 MHz %.1f dB."
              % (near(9.4e6), near(10.6e6), near(29.4e6)), "",
              "![spectrum](model/spectrum.png)", "",
              "## fc and Q against each integrator's gain and pole", "",
              "One parameter scaled at a time from the fitted set; fc and Q measured as the"
              " model testbench does (pulse response, -3 dB edges); the margin from"
              " model/routh.py: the lag poles over the highest pair below them, both scaled"
              " together, at which the loop is unstable. A failure stays in the table with its"
              " reason.", "",
              "| parameter | scale | value | fc, MHz | Q | RH margin |", "|---|---|---|---|---|---|"]
    for key, k, v, fc, q, m in rows:
        lines.append("| %s | %g | %.4g%s | %s | %s | %s |"
                     % (key, k, v, " MHz" if key.startswith("p") else "", fc, q, m))
    with open(out_md, "w") as fh:
        fh.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (model.ModelError, meas.MeasureError, ValueError, OSError) as err:
        print("records: %s" % err, file=sys.stderr)
        sys.exit(1)
