"""Short tests of the scripts that turn bench output into figures (benches/*_post.py)."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import benchio  # noqa: E402
import array_weights_post  # noqa: E402
import linearity_post  # noqa: E402
import power_post  # noqa: E402
import powerdown_post  # noqa: E402
import testmode_post  # noqa: E402
import wake_post  # noqa: E402

TC = 1e3 / 12.0


def write(d, name, text):
    with open(os.path.join(d, name), "w") as f:
        f.write(text)


def run_post(script, d, env=None):
    e = dict(os.environ, SIGNOFF_DIR=d)
    e.update(env or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                          env=e, capture_output=True, text=True)


class Reading(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(benchio.BenchError):
            benchio.read_table("/nonexistent/file.txt", 3)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, "t.txt", "1 2 3\n1 2 nan\n")
            with self.assertRaises(benchio.BenchError):
                benchio.read_table(os.path.join(d, "t.txt"), 3)
            write(d, "u.txt", "1 2 3\n1 2\n")
            with self.assertRaises(benchio.BenchError):
                benchio.read_table(os.path.join(d, "u.txt"), 3)
            write(d, "v.txt", "1 2 3\n1 2 x\n")
            with self.assertRaises(benchio.BenchError):
                benchio.read_table(os.path.join(d, "v.txt"), 3)

    def test_params(self):
        p = benchio.read_params(os.path.join(ROOT, "tests/cases/linearity_inputs.sp"))
        self.assertEqual(p["lin_n"], 13)
        self.assertAlmostEqual(p["lin_x1"], (51.5 / 512) - 1, places=6)


def lin_rows(codes):
    return [[i, (13.5 + 12 * i) * TC, c] for i, c in enumerate(codes)]


class Linearity(unittest.TestCase):
    params = benchio.read_params(os.path.join(ROOT, "tests/cases/linearity_inputs.sp"))

    def ideal_codes(self):
        n = int(self.params["lin_n"])
        xs = [self.params["lin_x%d" % i] for i in range(n)]
        return [min(1023, math.floor(512 * (x + 1))) for x in xs]

    def test_ideal_is_zero(self):
        worst, zero, gain, _ = linearity_post.evaluate(lin_rows(self.ideal_codes()), self.params)
        self.assertAlmostEqual(worst, 0.0, places=3)
        self.assertAlmostEqual(gain, 0.0, places=3)

    def test_known_error_and_sign(self):
        codes = self.ideal_codes()
        codes[4] += 3                       # an interior input 3 LSB high
        worst, _, _, errs = linearity_post.evaluate(lin_rows(codes), self.params)
        self.assertAlmostEqual(worst, 3.0, places=3)
        self.assertAlmostEqual(errs[3], 3.0, places=3)    # input 4 is the 4th judged one, positive
        codes = self.ideal_codes()
        codes[4] -= 2
        worst, _, _, errs = linearity_post.evaluate(lin_rows(codes), self.params)
        self.assertAlmostEqual(worst, 2.0, places=3)
        self.assertAlmostEqual(errs[3], -2.0, places=3)

    def test_worst_in_both_orders(self):
        for a, b in ((1, 4), (4, 1)):
            codes = self.ideal_codes()
            codes[3] += a
            codes[7] -= b
            worst, _, _, _ = linearity_post.evaluate(lin_rows(codes), self.params)
            self.assertAlmostEqual(worst, 4.0, places=1)

    def test_gain_is_least_squares(self):
        # a 5 % gain about the zero code: both lines read it; one end code off by 2 moves the
        # end-point line's gain by 2/1.8/512 but the least-squares line's much less
        zero = self.ideal_codes()[-1]
        n = int(self.params["lin_n"])
        codes = [round(zero + 1.05 * (c - zero)) for c in self.ideal_codes()]
        _, _, gain, _ = linearity_post.evaluate(lin_rows(codes), self.params)
        self.assertAlmostEqual(gain, 5.0, delta=0.1)
        hi = max(range(1, n - 1), key=lambda i: self.params["lin_x%d" % i])
        codes[hi] += 2
        _, _, gain2, _ = linearity_post.evaluate(lin_rows(codes), self.params)
        g_end, _, c_hi = linearity_post.endpoint_gain(lin_rows(codes), self.params)
        self.assertEqual(c_hi, codes[hi])
        self.assertLess(abs(gain2 - gain), 0.1)
        self.assertGreater(g_end - gain, 0.15)

    def test_offset_is_removed(self):
        codes = [c + 5 for c in self.ideal_codes()]
        worst, _, _, _ = linearity_post.evaluate(lin_rows(codes), self.params)
        self.assertAlmostEqual(worst, 0.0, places=3)

    def test_late_conversion_fails(self):
        rows = lin_rows(self.ideal_codes())
        rows[5][1] += 83.3
        with self.assertRaises(benchio.BenchError):
            linearity_post.evaluate(rows, self.params)

    def test_short_table_fails(self):
        with self.assertRaises(benchio.BenchError):
            linearity_post.evaluate(lin_rows(self.ideal_codes())[:-1], self.params)

    def test_script_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_post("linearity_post.py", d)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("max_err_lsb", r.stdout)


class Wake(unittest.TestCase):
    def rows(self, codes):
        return [[i, (73.5 + 12 * i) * TC, c] for i, c in enumerate(codes)]

    def test_known_answer_both_signs(self):
        self.assertEqual(wake_post.evaluate(self.rows([919, 921, 921])), 2)
        self.assertEqual(wake_post.evaluate(self.rows([924, 921, 921])), 3)
        self.assertEqual(wake_post.evaluate(self.rows([921, 930, 921])), 0)

    def test_schedule_checked(self):
        rows = self.rows([921, 921, 921])
        rows[0][1] -= 83.3
        with self.assertRaises(benchio.BenchError):
            wake_post.evaluate(rows)


class Powerdown(unittest.TestCase):
    def test_sinking_source_counts_zero(self):
        # VREF delivers 3 uA which VCM sinks: the signed sum would be 0.5 uA, the figure is 3.5
        parts, total = powerdown_post.total_ua([[1, 500.0], [2, 3000.0], [3, -3000.0]])
        self.assertAlmostEqual(total, 3.5)
        self.assertEqual(parts[2], 0.0)

    def test_order_of_sources_checked(self):
        with self.assertRaises(benchio.BenchError):
            powerdown_post.total_ua([[2, 1.0], [1, 1.0], [3, 1.0]])

    def test_script_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, "pd_currents.txt", "1 100\n2 abc\n3 1\n")
            r = run_post("powerdown_post.py", d)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("idd_ua", r.stdout)


class Power(unittest.TestCase):
    def test_energy_clip(self):
        raw, e = power_post.energies([[1, 40.0], [2, 20.0], [3, -4.0]])
        self.assertEqual(e, [40.0, 20.0, 0.0])

    def plates(self, codes, reset_delay_ns):
        """Ideal P-side plate waveforms on a 1 ns grid for the given codes (EMCS)."""
        vcm, vref = 0.6, 1.2
        t_end = (1.5 + 12 * len(codes)) * TC
        rows = []
        t = 0.0
        while t <= t_end:
            n = int((t / TC - 1.5) // 12) if t / TC >= 1.5 else -1
            levels = [vcm] * 9
            if 0 <= n < len(codes):
                bits = [(codes[n] >> (9 - b)) & 1 for b in range(10)]
                p_lvl = 0.0 if bits[0] else vref
                for j in range(1, 10):          # cap 10-j moves at r(j+3)
                    if t >= power_post.rising(n, j + 3):
                        levels[j - 1] = p_lvl
                for j in range(2, 11):          # early reset of cap 11-j after decision j
                    f = power_post.rising(n, j + 2) + 0.5 * TC + reset_delay_ns
                    if bits[j - 1] != bits[0] and t >= f:
                        levels[j - 2] = vcm
            rows.append([t * 1e-9] + levels + [vcm])
            t += 1.0
        return rows

    def test_reset_lead_known(self):
        codes = [512, 37, 990, 201]
        leads = power_post.reset_leads(codes, self.plates(codes, 5.0))
        # reset 5 ns after the falling edge, next cap at the rising edge: lead = T/2 - 5 ns
        self.assertAlmostEqual(min(leads), 0.5 * TC - 5.0, delta=1.01)

    def test_neighbour_kick_is_no_move(self):
        # a 30 mV kick on every plate at VCM for 3 ns as each reset lands: no plate has moved
        codes = [512, 37, 990, 201]
        rows = self.plates(codes, 5.0)
        falls = [power_post.rising(n, m) + 0.5 * TC for n in range(len(codes)) for m in range(1, 13)]
        for r in rows:
            t = r[0] * 1e9
            if any(f + 5.0 <= t <= f + 8.0 for f in falls):
                r[1:10] = [v + 0.03 if abs(v - 0.6) < 1e-9 else v for v in r[1:10]]
        leads = power_post.reset_leads(codes, rows)
        self.assertAlmostEqual(min(leads), 0.5 * TC - 9.0, delta=1.01)

    def test_kick_away_from_the_move_is_no_move(self):
        # as each reset lands, every plate at VCM is kicked 0.35 V towards the level that the
        # reset plate left (up for p = 1, whose plates go to ground) for 2 ns: no plate has moved
        codes = [512, 37, 990, 201]
        rows = self.plates(codes, 5.0)
        for n, c in enumerate(codes):
            p = (c >> 9) & 1
            kick = 0.35 if p else -0.35
            for m in range(1, 13):
                f = power_post.rising(n, m) + 0.5 * TC
                for r in rows:
                    if f + 5.0 <= r[0] * 1e9 <= f + 7.0:
                        r[1:10] = [v + kick if abs(v - 0.6) < 1e-9 else v for v in r[1:10]]
        leads = power_post.reset_leads(codes, rows)
        # the reset plate itself, kicked too, counts as at VCM from 8 ns after the fall
        self.assertAlmostEqual(min(leads), 0.5 * TC - 8.0, delta=1.01)

    def test_late_reset_is_caught(self):
        codes = [512, 37, 990, 201]
        leads = power_post.reset_leads(codes, self.plates(codes, 0.5 * TC + 3.0))
        self.assertLessEqual(min(leads), 0.0)

    def test_no_reset_event_fails(self):
        codes = [512, 1023]             # all ones: every decision agrees
        with self.assertRaises(benchio.BenchError):
            power_post.reset_leads(codes, self.plates(codes, 5.0))


class Testmode(unittest.TestCase):
    lsb = 2.4 / 1024 * 1e6

    def rows(self, vn, vn2, vt, vt9, fin=1, fail=0, edge=(0, 0, 0, 0)):
        return [[1, vn, edge[0], 0], [2, vn2, edge[1], 0], [3, vt, edge[2], 0],
                [4, vt9, edge[3], fail], [5, 0, fin, fail]]

    def test_known_answer_both_orders(self):
        _, carry, cap9, cb, kb = testmode_post.evaluate(
            self.rows(100.0, 600000.0, 100.0 + 0.75 * self.lsb, 600000.0 - 0.5 * self.lsb), 1.2)
        self.assertAlmostEqual(carry, 0.75)
        self.assertAlmostEqual(cap9, 0.5)
        self.assertFalse(cb or kb)
        # the search stops at 1/8 LSB: each transition is taken 1/16 LSB above the reported word
        v, _, _, _, _ = testmode_post.evaluate(self.rows(100.0, 6e5, 100.0, 6e5), 1.2)
        self.assertAlmostEqual(v[0], 100.0 + self.lsb / 16)
        self.assertAlmostEqual(v[1], 6e5 + self.lsb / 16)
        _, carry, _, _, _ = testmode_post.evaluate(self.rows(100.0 + 2 * self.lsb, 6e5, 100.0, 6e5), 1.2)
        self.assertAlmostEqual(carry, 2.0)

    def test_unfinished_or_lost_step_fails(self):
        with self.assertRaises(benchio.BenchError):
            testmode_post.evaluate(self.rows(0, 0, 0, 0, fin=0), 1.2)
        with self.assertRaises(benchio.BenchError):
            testmode_post.evaluate(self.rows(0, 0, 0, 0, fail=1), 1.2)

    def test_reference_on_edge_fails(self):
        for edge in ((1, 0, 0, 0), (0, 1, 0, 0)):
            with self.assertRaises(benchio.BenchError):
                testmode_post.evaluate(self.rows(0, 6e5, 0, 6e5, edge=edge), 1.2)

    def test_frame_search_on_edge_is_a_failing_bound(self):
        # V_T beyond the window: the tester reports the window's last step, 30/16 LSB above V_N
        _, carry, cap9, cb, kb = testmode_post.evaluate(
            self.rows(100.0, 6e5, 100.0 + 30 / 16 * self.lsb, 6e5, edge=(0, 0, 1, 0)), 1.2)
        self.assertTrue(cb)
        self.assertFalse(kb)
        self.assertGreater(carry, 1.0)

    def test_script_needs_vref(self):
        with tempfile.TemporaryDirectory() as d:
            write(d, "tm_results.txt", "1 0 0 0\n2 0 0 0\n3 0 0 0\n4 0 0 0\n5 0 1 0\n")
            env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VREF"}
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "testmode_post.py"), d],
                               cwd=ROOT, env=env, capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)


class Array(unittest.TestCase):
    def test_netlist_is_generated(self):
        out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_array.py")],
                             capture_output=True, text=True, check=True).stdout
        with open(os.path.join(ROOT, "cir", "bulrush_array.sp")) as f:
            self.assertEqual(out, f.read())
        units = [ln for ln in out.splitlines() if ln.startswith("XC")]
        self.assertEqual(len(units), 1024)
        self.assertEqual(sum(1 for ln in units if ln.startswith("XCp9_")), 256)
        self.assertFalse(any(" m=" in ln for ln in units))

    @staticmethod
    def weight_rows(unit=11.0, extra=None, cross=0.0):
        """Plates' capacitances (fF) of an array of binary groups; extra[k] adds to cap k's P plate."""
        rows = []
        for side in (0, 1):
            for k in range(9, -1, -1):
                c = unit * array_weights_post.ideal(k) + (extra or {}).get(k, 0.0) * (side == 0)
                rows.append([k, side, c if side == 0 else cross, cross if side == 0 else c])
        rows.append([0, 2, 512 * unit + 100.0, 30.0])
        return rows

    def test_weights_known_answers(self):
        r = array_weights_post.evaluate(self.weight_rows())
        self.assertAlmostEqual(r["weight_err_lsb"], 0.0)
        self.assertAlmostEqual(r["unit_ff"], 11.0)
        self.assertAlmostEqual(r["top_par_ff"], 100.0)
        # cap 8's P plate one unit heavy: half a unit differentially, less its share of the mean
        r = array_weights_post.evaluate(self.weight_rows(extra={8: 11.0}))
        self.assertAlmostEqual(r["err"][8], 128.5 / (512.5 / 512) - 128, places=6)
        self.assertAlmostEqual(r["weight_err_p_lsb"], 129 / (513 / 512) - 128, places=6)
        # coupling of each plate to the other side's top plate lowers the weight, whatever its sign
        r = array_weights_post.evaluate(self.weight_rows(cross=1.0))
        self.assertLess(r["weights"][1], 11.0)

    def test_weights_missing_plate_fails(self):
        with self.assertRaises(benchio.BenchError):
            array_weights_post.evaluate(self.weight_rows()[1:])


if __name__ == "__main__":
    unittest.main()
