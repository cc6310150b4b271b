"""Tests of scripts/datasheet.py: what it computes (the bandpass figures of a curve, the
trim rule, the spread of a row, the margins it picks) against known answers, tight enough
to catch a factor of 2 or a swapped edge; unequal values in both orders where a least or
greatest is picked; and missing or garbled inputs, which must fail."""
import hashlib
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet as ds  # noqa: E402


def bandpass_db(f, f0, q, gain):
    """|H| in dB of gain (w0/Q) s / (s^2 + (w0/Q) s + w0^2): peak gain at f0, edges at
    f0 (sqrt(1 + 1/(4Q^2)) -+ 1/(2Q)), so sqrt(f1 f2) = f0 and f2 - f1 = f0/Q exactly."""
    s = 2j * math.pi * np.asarray(f)
    w0 = 2 * math.pi * f0
    h = gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)
    return 20 * np.log10(np.abs(h))


def grid(lo=3e6, hi=40e6, per_decade=400):
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    return lo * 10 ** (np.arange(n) / per_decade)


# ---------------------------------------------------------------- BANDPASS FIGURES
@pytest.mark.parametrize("f0, q, gain", [(10e6, 5.0, 1.0), (7e6, 3.0, 1.2), (12.5e6, 8.0, 0.8)])
def test_bandpass_figures_known_answer(f0, q, gain):
    f = grid()
    fc, qm, pk = ds.bandpass_figures(f, bandpass_db(f, f0, q, gain))
    assert fc == pytest.approx(f0, rel=2e-4)
    assert qm == pytest.approx(q, rel=3e-3)
    assert pk == pytest.approx(20 * math.log10(gain), abs=2e-3)


def test_bandpass_figures_sees_a_shift_and_a_wider_band():
    f = grid()
    fc1, q1, _ = ds.bandpass_figures(f, bandpass_db(f, 10e6, 5.0, 1.0))
    fc2, q2, _ = ds.bandpass_figures(f, bandpass_db(f, 10.3e6, 2.5, 1.0))
    assert fc2 / fc1 == pytest.approx(1.03, rel=1e-3)
    assert q1 / q2 == pytest.approx(2.0, rel=5e-3)


def test_bandpass_figures_refuses_edges_outside_the_data():
    f = grid()
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f, bandpass_db(f, 3.2e6, 5.0, 1.0))   # f1 below 3 MHz
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f, bandpass_db(f, 38e6, 5.0, 1.0))    # f2 above 40 MHz


def test_bandpass_figures_refuses_garbled_input():
    f = grid()
    h = bandpass_db(f, 10e6, 5.0, 1.0)
    bad = h.copy()
    bad[100] = np.nan
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f, bad)
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f[:-1], h)
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f[::-1], h)
    with pytest.raises(ds.DatasheetError):
        ds.bandpass_figures(f[:4], h[:4])


# ---------------------------------------------------------------- TRIM RULE, SPREAD
def test_nearest_code_known_and_in_either_order():
    codes = [0, 1, 2, 3]
    fcs = [11.2e6, 10.6e6, 10.0e6, 9.5e6]   # 10.0 is 0.08 off 10.08, 10.6 is 0.52 off
    assert ds.nearest_code(codes, fcs) == 2
    assert ds.nearest_code(codes[::-1], fcs[::-1]) == 2
    assert ds.nearest_code(codes, fcs, target=10.5e6) == 1


def test_nearest_code_tie_takes_the_lower_code_and_refuses_garbage():
    assert ds.nearest_code([5, 4], [10.0e6, 10.16e6]) == 4      # both 0.08 MHz off
    with pytest.raises(ds.DatasheetError):
        ds.nearest_code([0, 1], [10e6])
    with pytest.raises(ds.DatasheetError):
        ds.nearest_code([0, 1], [10e6, float("nan")])
    with pytest.raises(ds.DatasheetError):
        ds.nearest_code([], [])


def test_spread_unequal_values_both_orders():
    pts = [("tt", 10.0), ("ss_cold", 10.3), ("xf_hi_hot_lv", 9.7)]
    want = (9.7, "xf_hi_hot_lv", 10.3, "ss_cold")
    assert ds.spread(pts) == want
    assert ds.spread(pts[::-1]) == want
    with pytest.raises(ds.DatasheetError):
        ds.spread([])


def test_row_summary_two_supplies_and_two_poles():
    s = ds.row_summary("fc", [("tt vdd=1.62", 9.91), ("tt vdd=1.98", 9.95),
                              ("ss_cold vdd=1.98", 10.31), ("xf_hi_hot_lv vdd=1.62", 9.69)])
    assert (s["min"], s["min_at"], s["max"], s["max_at"]) == (9.69, "xf_hi_hot_lv 1.62 V", 10.31, "ss_cold 1.98 V")
    assert s["typ"] == "9.91 / 9.95"
    p = ds.row_summary("pole", [("tt", 3913.0), ("tt", 4419.0), ("ff_cold", 3225.0), ("ff_cold", 3393.0)])
    assert (p["min"], p["min_at"], p["max"], p["max_at"]) == (3225.0, "ff_cold gm1", 4419.0, "tt gm2")
    assert p["typ"] == "3913 / 4419"


def test_row_summary_names_a_rows_own_parameter_beside_the_supply():
    # cm_release: two releases a corner at one supply; the larger figure comes first here
    s = ds.row_summary("cm_release", [("tt rel=0.0 vdd=1.98", 0.0011), ("tt rel=1.0 vdd=1.98", 0.0003),
                                      ("xs_lo_hot_lv rel=1.0 vdd=1.98", 0.0006)])
    assert (s["min_at"], s["max_at"]) == ("tt 1.98 V, rel 1", "tt 1.98 V, rel 0")
    r = ds.row_summary("cm_release", [("tt rel=1.0 vdd=1.98", 0.0003), ("tt rel=0.0 vdd=1.98", 0.0011)])
    assert (r["min_at"], r["max_at"]) == ("tt 1.98 V, rel 1", "tt 1.98 V, rel 0")


def test_row_summary_samples_mean_and_unnamed_pairs_fail():
    s = ds.row_summary("fc_mismatch", [("tt sample 1", 10.0), ("tt sample 2", 10.2), ("tt sample 3", 10.1)])
    assert s["typ"] == "10.1 (mean)"
    assert (s["min_at"], s["max_at"]) == ("tt sample 1", "tt sample 2")
    with pytest.raises(ds.DatasheetError):
        ds.row_summary("im3", [("tt", -50.0), ("tt", -49.0)])


def test_within_limits_both_sides():
    assert ds.within({"min": 4.0, "max": 6.0}, [4.5, 5.9])
    assert not ds.within({"min": 4.0, "max": 6.0}, [3.9, 5.0])
    assert not ds.within({"min": 4.0, "max": 6.0}, [5.0, 6.1])
    assert not ds.within({"max": 300}, [258.0, 373.0])
    assert ds.within({"max": 3}, [0.0, 2.1])


# ---------------------------------------------------------------- MARGINS
def test_rh_margins_takes_either_form():
    per_integrator = {"tt": {"pole_mhz": [3913.0, 4419.0], "rh_margin_gm1": [39.5], "rh_margin_gm2": [44.6]}}
    assert ds.rh_margins(per_integrator) == {"tt": {"rh_margin_gm1": [39.5], "rh_margin_gm2": [44.6]}}
    one = {"tt": {"rh_margin": [39.5, 44.6]}, "ss_hot": {"rh_margin": [57.4]}}
    assert ds.rh_margins(one) == one


def test_rh_margins_fails_with_none():
    with pytest.raises(ds.DatasheetError):
        ds.rh_margins({"tt": {"pole_mhz": [3913.0], "rh_marginal": [1.0]}})
    with pytest.raises(ds.DatasheetError):
        ds.rh_margins({})


# ---------------------------------------------------------------- READING
def test_read_values_good_garbled_and_missing(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nfc,tt vdd=1.62,9.9129,MHz,schematic\nq,tt vdd=1.62,4.9,,schematic\n")
    assert ds.read_values(str(p)) == [("fc", "tt vdd=1.62", 9.9129, "MHz", "schematic"),
                                      ("q", "tt vdd=1.62", 4.9, "", "schematic")]
    p.write_text("row,where,value,unit,netlist\nfc,tt,9.9x,MHz,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(p))
    p.write_text("row,where,value\nfc,tt,9.9\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(p))
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path / "none.csv"))


def test_parse_where():
    assert ds.parse_where("tt temp=-40.0 vdd=1.62") == ("tt", {"temp": -40.0, "vdd": 1.62})
    assert ds.parse_where("tt sample 3") == ("tt", {"sample": 3})
    assert ds.parse_where("xf_hi_cold_hv") == ("xf_hi_cold_hv", {})
    assert ds.parse_where("xf_hi_cold_hv, sigma/mean of 16 samples") == ("xf_hi_cold_hv", {"samples": 16})
    with pytest.raises(ds.DatasheetError):
        ds.parse_where("xf_hi_cold_hv, sigma/mean of many samples")
    with pytest.raises(ds.DatasheetError):
        ds.parse_where("tt hot")
    with pytest.raises(ds.DatasheetError):
        ds.parse_where("")


def test_read_printed_and_trim_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim search: code 13 after 5 sweeps, centre 9.93192E+06 Hz at 27 C, 1.8 V; corner back at -40 C, 1.62 V\n"
                   "bp_f1               =  8.988000e+06\nfc_mhz = 9.9319\nrh_margin_gm1 = 39.53\n")
    assert ds.read_printed(str(log)) == {"fc_mhz": [9.9319], "rh_margin_gm1": [39.53]}
    assert ds.trim_line(str(log)) == (13, -40.0, 1.62)
    log.write_text("fc_mhz = nan\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_printed(str(log))
    with pytest.raises(ds.DatasheetError):
        ds.trim_line(str(log))
    with pytest.raises(ds.DatasheetError):
        ds.read_printed(str(tmp_path / "none.log"))


def test_check_inputs_sees_a_changed_source(tmp_path, monkeypatch):
    monkeypatch.setattr(ds, "ROOT", str(tmp_path))
    (tmp_path / "a.sp").write_text("deck\n")
    good = {"inputs": {"a.sp": hashlib.sha256(b"deck\n").hexdigest()}}
    ds.check_inputs(good)
    (tmp_path / "a.sp").write_text("deck, edited\n")
    with pytest.raises(ds.DatasheetError):
        ds.check_inputs(good)
    with pytest.raises(ds.DatasheetError):
        ds.check_inputs({"inputs": {"gone.sp": "0" * 64}})
    with pytest.raises(ds.DatasheetError):
        ds.check_inputs({})


def test_main_fails_without_a_report(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.main(["--report", str(tmp_path / "none"), "--runs", str(tmp_path), "--temps=27",
                 "--temp-vdds=1.8", "--vdds=1.8", "--samples", "8", "--doc", str(tmp_path / "doc")])
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "report.json").write_text("{not json")
    with pytest.raises(ds.DatasheetError):
        ds.main(["--report", str(bad), "--runs", str(tmp_path), "--temps=27",
                 "--temp-vdds=1.8", "--vdds=1.8", "--samples", "8", "--doc", str(tmp_path / "doc")])
    assert not (tmp_path / "doc").exists()


def test_code_steps_known_table_and_ends():
    # fc falls 5 % then 2 % a code: the steps on either side of code 1 are 5 and 2 %
    table = [(0, 10.5e6, 5, 0), (1, 10.0e6, 5, 0), (2, 10.0e6 / 1.02, 5, 0)]
    down, up = ds.code_steps(table, 1)
    assert down == pytest.approx(5.0, abs=1e-9) and up == pytest.approx(2.0, abs=1e-9)
    assert ds.code_steps(table, 0) == (None, pytest.approx(5.0, abs=1e-9))
    assert ds.code_steps(table, 2) == (pytest.approx(2.0, abs=1e-9), None)


def test_statistic_of_known_samples_and_refusals():
    sp = {"name": "iref_mismatch", "statistic": "sigma/mean"}
    vals = [9.0, 10.0, 11.0]           # mean 10, sample sigma 1
    assert ds.statistic_of(sp, vals) == pytest.approx(0.1, rel=1e-12)
    assert ds.statistic_of(sp, vals[::-1]) == pytest.approx(0.1, rel=1e-12)
    assert ds.statistic_of(dict(sp, statistic="3sigma"), vals) == pytest.approx(3.0, rel=1e-12)
    assert ds.statistic_of(dict(sp, statistic="mean"), vals) == pytest.approx(10.0, rel=1e-12)
    with pytest.raises(ds.DatasheetError):
        ds.statistic_of(sp, [10.0])
    with pytest.raises(ds.DatasheetError):
        ds.statistic_of(dict(sp, statistic="median"), vals)


def test_row_summary_samples_at_another_corner():
    s = ds.row_summary("im3_mismatch", [("xf_hi_cold_hv sample 1", -44.0),
                                        ("xf_hi_cold_hv sample 2", -41.0)])
    assert s["typ"] == "-42.5 (mean)"
    assert "xf_hi_cold_hv" in s["how"] and s["max"] == -41.0 and s["min"] == -44.0


def _sample_run(base, name, text):
    d = base / "idd_mm" / "spec" / "startup" / name
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)


def test_load_samples_reads_each_sample_and_refuses_gaps(tmp_path):
    _sample_run(tmp_path, "tt_sample_2", "idd_ua = 330.5\n")
    _sample_run(tmp_path, "tt_sample_1", "idd_ua = 320.0\n")
    got, dirs = ds.load_samples(str(tmp_path), "idd_mm", "startup", ("idd_ua",))
    assert got == [(1, {"idd_ua": 320.0}), (2, {"idd_ua": 330.5})]
    _sample_run(tmp_path, "tt_sample_3", "idd_ua = nan\n")
    with pytest.raises(ds.DatasheetError):
        ds.load_samples(str(tmp_path), "idd_mm", "startup", ("idd_ua",))


def test_load_samples_refuses_a_corner_run_and_a_missing_figure(tmp_path):
    _sample_run(tmp_path, "tt_sample_1", "idd_ua = 320.0\n")
    _sample_run(tmp_path, "tt_sample_2", "something = 1\n")
    with pytest.raises(ds.DatasheetError):
        ds.load_samples(str(tmp_path), "idd_mm", "startup", ("idd_ua",))
    other = tmp_path / "o"
    _sample_run(other, "tt", "idd_ua = 320.0\n")
    with pytest.raises(ds.DatasheetError):
        ds.load_samples(str(other), "idd_mm", "startup", ("idd_ua",))
    _sample_run(other, "ss_cold", "idd_ua = 320.0\n")
    _sample_run(other, "tt_sample_1", "idd_ua = 320.0\n")
    with pytest.raises(ds.DatasheetError):
        ds.load_samples(str(other), "idd_mm", "startup", ("idd_ua",))


def test_load_samples_skips_the_nominal_run_beside_the_samples(tmp_path):
    """signoff sim runs tt itself beside the samples when a row reads the testbench there:
    that run is not a sample and is left out; the samples are read as before."""
    _sample_run(tmp_path, "tt", "idd_ua = 999.0\n")
    _sample_run(tmp_path, "tt_sample_2", "idd_ua = 330.5\n")
    _sample_run(tmp_path, "tt_sample_1", "idd_ua = 320.0\n")
    got, dirs = ds.load_samples(str(tmp_path), "idd_mm", "startup", ("idd_ua",))
    assert got == [(1, {"idd_ua": 320.0}), (2, {"idd_ua": 330.5})]
    assert [d for d, _ in dirs] == ["idd_mm tt_sample_1", "idd_mm tt_sample_2"]


def test_least_window_margin_either_edge_both_orders():
    pts = [("tt", "1.62 V", 10.02), ("xf_hi_cold_hv", "1.98 V", 10.37), ("ss_hot", "1.62 V", 9.65)]
    for order in (pts, pts[::-1]):
        c, lab, v, m = ds.least_window_margin(order, 9.5, 10.5)
        assert (c, lab, v) == ("xf_hi_cold_hv", "1.98 V", 10.37)
        assert m == pytest.approx(0.13)
    low = [("a", "", 9.61), ("b", "", 10.35)]
    for order in (low, low[::-1]):
        assert ds.least_window_margin(order, 9.5, 10.5)[:3] == ("a", "", 9.61)
    assert ds.least_window_margin([("a", "", 10.6)], 9.5, 10.5)[3] == pytest.approx(-0.1)


def test_least_window_margin_refuses_nothing_and_nan():
    with pytest.raises(ds.DatasheetError):
        ds.least_window_margin([], 9.5, 10.5)
    with pytest.raises(ds.DatasheetError):
        ds.least_window_margin([("a", "", float("nan"))], 9.5, 10.5)


# ---------------------------------------------------------------- A STATISTIC ROW'S SAMPLES
IREF = {"name": "iref_mismatch", "figure": "im3.iref_ua", "statistic": "sigma/mean",
        "corners": ["xf_hi_cold_hv"]}


def test_sample_points_reads_the_corner_samples_in_order():
    printed = {"xf_hi_cold_hv_sample_10": {"iref_ua": [6.3]}, "xf_hi_cold_hv_sample_2": {"iref_ua": [5.8]},
               "xf_hi_cold_hv": {"iref_ua": [6.0]}, "tt_sample_1": {"iref_ua": [10.0]}}
    got = ds.sample_points(IREF, printed)
    assert got == [("xf_hi_cold_hv sample 2", 5.8), ("xf_hi_cold_hv sample 10", 6.3)]
    # sigma/mean of 5.8 and 6.3: sigma 0.35355, mean 6.05
    assert ds.statistic_of(IREF, [v for _, v in got]) == pytest.approx(0.0584385, rel=1e-5)


def test_sample_points_refuses_a_figure_printed_twice_or_too_few_samples():
    with pytest.raises(ds.DatasheetError):
        ds.sample_points(IREF, {"xf_hi_cold_hv_sample_1": {"iref_ua": [5.8, 5.9]},
                                "xf_hi_cold_hv_sample_2": {"iref_ua": [6.0]}})
    with pytest.raises(ds.DatasheetError):
        ds.sample_points(IREF, {"xf_hi_cold_hv_sample_1": {"iref_ua": [5.8]},
                                "xf_hi_cold_hv_sample_2": {"im3_dbc": [-44.0]}})
    with pytest.raises(ds.DatasheetError):
        ds.sample_points(IREF, {"xf_hi_cold_hv_sample_1": {"iref_ua": [5.8]}, "tt_sample_2": {"iref_ua": [6.0]}})


def test_netlist_of_reads_the_cells_whatever_their_order(tmp_path):
    core = "* emmtone_core, extracted by Magic\n.subckt emmtone_core a b\n.ends\n"
    bias = "* emmtone_bias\n.subckt emmtone_bias a b\n.ends\n"
    negm = "* emmtone_negm\n.subckt emmtone_negm a b\n.ends\n"
    runs = []
    for name, text in (("pole", core + negm + bias), ("tune", core + bias + negm),
                       ("other", core + bias + negm.replace("a b", "a c"))):
        d = tmp_path / name
        d.mkdir()
        (d / "cells.spice").write_text("* The cells of bench %s\n" % name + text)
        runs.append((name, str(d)))
    kind, body = ds.netlist_of(runs[0][1])
    assert kind.startswith("extracted core")
    assert ds.netlist_of(runs[1][1])[1] == body
    assert ds.same_cells(runs[:2], "runs")[1] == body
    with pytest.raises(ds.DatasheetError):
        ds.same_cells(runs, "runs")
    with pytest.raises(ds.DatasheetError):
        ds.netlist_of(str(tmp_path / "none"))


def test_figures_once_reads_each_corner_and_refuses_a_missing_or_repeated_figure():
    a = {"tt": {"x": [1.0], "y": [2.0]}, "ss": {"x": [3.0], "y": [4.0]}}
    b = {"tt": {"z": [5.0]}, "ss": {"z": [6.0]}}
    got = ds.figures_once(["ss", "tt"], [(a, "y"), (b, "z"), (a, "x")], "a and b")
    assert got == [("ss", 4.0, 6.0, 3.0), ("tt", 2.0, 5.0, 1.0)]
    with pytest.raises(ds.DatasheetError):
        ds.figures_once(["tt", "ff"], [(a, "x")], "a")
    with pytest.raises(ds.DatasheetError):
        ds.figures_once(["tt"], [({"tt": {"x": [1.0, 1.0]}}, "x")], "a")
