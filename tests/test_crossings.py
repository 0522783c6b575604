"""The crossings script's reading and judging (benches/crossings.tcl), run in tclsh.

Known answers, figures just inside and just outside a limit in both orders, and runs whose figure
is missing or garbled or whose simulation failed, which must be FAILED, never met.
"""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "benches", "crossings.tcl")

# A log as ngspice writes it: measures with and without their window, echoes, and lines that are
# no figures.
LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 121
vbg_op_v = 0.597501
vreg = 1.34382
psrr_dc_db          =  -4.516779e+01
isup_a              =  -1.090000e-04 from=  3.500000e-05 to=  4.000000e-05
Note: Simulation executed from .control section
"""


def tcl(body):
    """stdout of tclsh after sourcing the script (its main does not run when sourced)."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(f"source {{{SCRIPT}}}\n{body}\n")
    try:
        done = subprocess.run(["tclsh", f.name], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(f.name)
    if done.returncode:
        raise AssertionError(f"tclsh failed: {done.stderr}")
    return done.stdout.strip()


def judge(values, lo="{}", hi="{}"):
    """(verdict, worst) of cross::judge."""
    words = tcl(f"puts [lrange [cross::judge {{{' '.join(values)}}} {lo} {hi}] 0 1]").split()
    return words[0], (words[1] if len(words) > 1 else None)


class ParseTest(unittest.TestCase):
    def test_known_answer(self):
        out = tcl(f"set d [cross::parse_figures {{{LOG}}}]\n"
                  "foreach k {vbg_op_v vreg psrr_dc_db isup_a} { puts \"$k [dict get $d $k]\" }\n"
                  "puts \"size [dict size $d]\"")
        got = dict(line.split() for line in out.splitlines())
        self.assertAlmostEqual(float(got["vreg"]), 1.34382)
        self.assertAlmostEqual(float(got["psrr_dc_db"]), -45.16779)
        self.assertAlmostEqual(float(got["isup_a"]), -1.09e-4)
        self.assertEqual(got["size"], "4")

    def test_garbled_and_nan_are_kept_apart(self):
        out = tcl("set d [cross::parse_figures \"vreg = 1.3x4\\niq_ua = nan\\nt_rail_us = 4.2\"]\n"
                  "puts [lsort [dict keys $d]]")
        self.assertEqual(out.split(), ["garbled:iq_ua", "garbled:vreg", "t_rail_us"])

    def test_ngspice_errors(self):
        out = tcl("puts [llength [cross::log_errors \"Note: fine\\nError: measure  psrr_dc_db  (FIND) : out of interval\\n"
                  "doAnalyses: TRAN:  Timestep too small\"]]\nputs [llength [cross::log_errors {" + LOG + "}]]")
        self.assertEqual(out.split(), ["2", "0"])


class JudgeTest(unittest.TestCase):
    def test_both_limits_just_inside_and_outside(self):
        self.assertEqual(judge(["1.2826", "1.4174"], 1.2825, 1.4175)[0], "met")
        self.assertEqual(judge(["1.2824"], 1.2825, 1.4175), ("missed", "1.2824"))
        self.assertEqual(judge(["1.4176"], 1.2825, 1.4175), ("missed", "1.4176"))

    def test_worst_in_both_orders(self):
        self.assertEqual(judge(["-50", "-44.99"], hi=-45), ("missed", "-44.99"))
        self.assertEqual(judge(["-44.99", "-50"], hi=-45), ("missed", "-44.99"))
        self.assertEqual(judge(["-45.01", "-60"], hi=-45), ("met", "-45.01"))
        self.assertEqual(judge(["-60", "-45.01"], hi=-45), ("met", "-45.01"))
        self.assertEqual(judge(["0.58", "0.569"], 0.57, 0.63), ("missed", "0.569"))
        self.assertEqual(judge(["0.569", "0.58"], 0.57, 0.63), ("missed", "0.569"))

    def test_missing_garbled_and_negative_fail(self):
        self.assertEqual(judge([], hi=150)[0], "FAILED")
        self.assertEqual(judge(["1.3x4"], 1.2825, 1.4175)[0], "FAILED")
        self.assertEqual(judge(["-5"], hi=150)[0], "FAILED")


class RunTest(unittest.TestCase):
    """cross::judge_run on run folders written here."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def run_folder(self, status, log, bench="reg", iload="0.002"):
        if status is not None:
            with open(os.path.join(self.dir, "status"), "w") as f:
                f.write(status + "\n")
        if log is not None:
            with open(os.path.join(self.dir, "run.log"), "w") as f:
                f.write(log)
        out = tcl("set rows [cross::read_rows [list {%s} {%s}]]\n"
                  "foreach r [cross::judge_run $rows %s {%s} {%s}] { puts \"[dict get $r figure] [dict get $r verdict]\" }"
                  % (os.path.join(ROOT, "signoff", "alnrailref.limits.toml"), os.path.join(ROOT, "signoff", "alnrailref.toml"),
                     bench, iload, self.dir))
        return dict(line.split(None, 1) for line in out.splitlines())

    def test_a_good_run(self):
        got = self.run_folder("ok", LOG + "psrr_1mhz_db = -19.9\ndropout_v = 0.27\n")
        self.assertEqual(got, {"vreg": "met", "psrr_dc_db": "met", "psrr_1mhz_db": "missed", "dropout_v": "info"})

    def test_the_1mhz_row_is_at_2ma_only(self):
        got = self.run_folder("ok", LOG + "dropout_v = 0.27\n", iload="0")
        self.assertNotIn("psrr_1mhz_db", got)
        self.assertEqual(got["vreg"], "met")

    def test_missing_and_garbled_figures_fail(self):
        got = self.run_folder("ok", "vreg = 1.3x4\npsrr_dc_db = -50\ndropout_v = 0.27\n")
        self.assertEqual(got["vreg"], "FAILED")
        self.assertEqual(got["psrr_dc_db"], "met")
        self.assertEqual(got["psrr_1mhz_db"], "FAILED")

    def test_failed_runs_fail(self):
        full = LOG + "psrr_1mhz_db = -25\ndropout_v = 0.27\n"
        self.assertEqual(set(self.run_folder("ngspice exit code 1", full).values()), {"FAILED"})
        self.assertEqual(set(self.run_folder("ok", full + "Error: measure x (FIND) : out of interval\n").values()), {"FAILED"})

    def test_no_run_fails(self):
        self.assertEqual(set(self.run_folder(None, None).values()), {"FAILED"})
        self.assertEqual(set(self.run_folder(None, LOG).values()), {"FAILED"})


class DriftTest(unittest.TestCase):
    """cross::drift_results on three idac run folders (-40, 27, 125 C) written here."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def drift(self, currents, status="ok"):
        """{figure: (verdict, value)} for code 0's currents {temp: text}; code 255 is left out."""
        for temp, text in currents.items():
            run = os.path.join(self.dir, f"c{temp}", "idac_limits_2mA")
            os.makedirs(run)
            with open(os.path.join(run, "status"), "w") as f:
                f.write(status + "\n")
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write(f"iref_c0_load_ua = {text}\n" if text is not None else "nothing\n")
        cases = " ".join("[dict create name c%s kind idac process ss res low cap low temp %s vdd 1.62 vdig 1.62 "
                         "runs {{idac_limits 0.002}}]" % (t, t) for t in (-40, 27, 125))
        out = tcl("set cross::out {%s}\nset rows [cross::read_rows [list {%s}]]\n"
                  "foreach r [cross::drift_results [list %s] $rows] { puts \"[dict get $r figure] [dict get $r verdict] "
                  "[list [dict get $r value]]\" }" % (self.dir, os.path.join(ROOT, "signoff", "alnrailref.limits.toml"), cases))
        got = {}
        for line in out.splitlines():
            figure, verdict, value = line.split(" ", 2)
            got[figure] = (verdict, value.strip("{}"))
        return got

    def test_known_answer_in_both_orders(self):
        verdict, value = self.drift({-40: 14.0, 27: 15.0, 125: 16.2})["drift_c0_pct"]
        self.assertEqual(verdict, "met")
        self.assertAlmostEqual(float(value), 8.0, places=6)
        verdict, value = self.drift_again({-40: 16.2, 27: 15.0, 125: 14.0})
        self.assertEqual(verdict, "met")
        self.assertAlmostEqual(float(value), 8.0, places=6)

    def drift_again(self, currents):
        shutil.rmtree(self.dir)
        os.makedirs(self.dir)
        return self.drift(currents)["drift_c0_pct"]

    def test_just_outside_keeps_its_sign(self):
        verdict, value = self.drift({-40: 13.49, 27: 15.0, 125: 15.5})["drift_c0_pct"]
        self.assertEqual(verdict, "missed")
        self.assertAlmostEqual(float(value), -10.0667, places=3)
        verdict, value = self.drift_again({-40: 13.51, 27: 15.0, 125: 15.5})
        self.assertEqual(verdict, "met")

    def test_missing_garbled_and_failed_runs_fail(self):
        got = self.drift({-40: 14.0, 27: 15.0, 125: None})
        self.assertEqual(got["drift_c0_pct"][0], "FAILED")
        self.assertEqual(got["drift_c255_pct"][0], "FAILED")
        self.assertEqual(self.drift_again({-40: 14.0, 27: "1.5e+01x", 125: 16.0})[0], "FAILED")
        shutil.rmtree(self.dir)
        os.makedirs(self.dir)
        self.assertEqual(self.drift({-40: 14.0, 27: 15.0, 125: 16.0}, status="ngspice exit code 1")["drift_c0_pct"][0], "FAILED")


class RowsTest(unittest.TestCase):
    def test_rows_from_the_signoff_files(self):
        out = tcl("set rows [cross::read_rows [list {%s} {%s}]]\n"
                  "foreach n {rail psrr_dc ipd_no_junction psrr_dc_stretch} { set r [dict get $rows $n]; "
                  "puts \"$n [dict get $r figure] [list [dict get $r min]] [list [dict get $r max]] [dict get $r stretch]\" }"
                  % (os.path.join(ROOT, "signoff", "alnrailref.limits.toml"), os.path.join(ROOT, "signoff", "alnrailref.toml")))
        self.assertEqual(out.splitlines(), ["rail reg.vreg 1.2825 1.4175 0", "psrr_dc reg.psrr_dc_db {} -45 0",
                                            "ipd_no_junction pd.ipd_ua {} 2 0", "psrr_dc_stretch reg.psrr_dc_db {} -55 1"])

    def test_a_row_of_another_figure_is_an_error(self):
        out = tcl("set rows [dict create rail [dict create name rail figure macro.vbg_v min 0.57 max 0.63 stretch 0]]\n"
                  "puts [catch {cross::limit_of $rows reg vreg rail}]")
        self.assertEqual(out, "1")


if __name__ == "__main__":
    unittest.main()
