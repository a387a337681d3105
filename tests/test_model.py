"""Known-answer tests of the error model (model/bulrush_model.py) and its bench's readers."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bulrush_model as bm  # noqa: E402
import model_bench as mb  # noqa: E402

ALL = range(1024)


def ideal_schur():
    return bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).schur()


def small_netlist(extra=""):
    """An extracted-like array: units one by one, a dummy, C lines, the substrate's resistors."""
    lines = [".subckt bulrush_array TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0"
             " BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS", "X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1"]
    n = 1
    for k in bm.CAPS:
        for side, top in (("P", "TOPP"), ("N", "TOPN")):
            for _ in range(2 ** (k - 1) if k else 1):
                lines.append("X%d %s B%s%d sky130_fd_pr__cap_mim_m3_1 l=2.1 w=2.1" % (n, top, side, k))
                n += 1
    lines += ["Cw0 TOPP VSS 100f", "Cw1 TOPN untied_substrate 1.0e-13", "Cw2 BP9 untied_substrate 200f",
              "Cw3 BN9 VSS 200f", "Rfloat0 untied_substrate 0 1e15"]
    return "\n".join(lines) + "\n" + extra + ".ends bulrush_array\n"


class Energy(unittest.TestCase):
    """Average reference energy on the ideal array (Cu = VREF = 1), computed here from charge
    conservation: 148.8 Cu*VREF^2 for EMCS with the reset first and 170.2 for plain MCS over the
    1024 codes of the 10-bit array. Neither number is in the method paper (*Enhanced SAR ADC
    Energy Efficiency from the Early Reset Merged Capacitor Switching Algorithm*), which plots
    energy per code for 12 bits and states the averages only as savings: 12.5 % on a uniform input
    and 18.4 % on a Gaussian one (section III), and about 10 % in transistor runs of a 10-bit
    converter (section IV). The two averages give the paper's uniform-input 12.5 % on 10 bits too,
    which the first test checks."""

    def test_emcs_reset_first_and_mcs(self):
        s = ideal_schur()
        self.assertAlmostEqual(bm.average_energy(s, ALL, 1.0, 0.5, "emcs_paper"), 148.8, delta=0.1)
        self.assertAlmostEqual(bm.average_energy(s, ALL, 1.0, 0.5, "mcs"), 170.2, delta=0.1)
        # the sequencer also resets cap 1 after a disagreeing tenth decision
        self.assertAlmostEqual(bm.average_energy(s, ALL, 1.0, 0.5, "emcs"), 149.0, delta=0.1)
        saving = 1 - bm.average_energy(s, ALL, 1.0, 0.5, "emcs_paper") / bm.average_energy(s, ALL, 1.0, 0.5, "mcs")
        self.assertAlmostEqual(saving * 100, 12.5, delta=0.1)

    def test_reset_with_the_next_cap_saves_nothing(self):
        s = ideal_schur()
        merged = bm.average_energy(s, ALL, 1.0, 0.5, "emcs_merged")
        self.assertAlmostEqual(merged / bm.average_energy(s, ALL, 1.0, 0.5, "mcs"), 1.0, delta=1e-9)

    def test_first_move_is_eq1(self):
        # section II eq. 1 on a 2 x 512 array: cap 9 (256 units) to VREF costs (1/2 - 1/4) * 256 = 64
        s = ideal_schur()
        e = bm.conversion_energy(s, 0b1000000000, 1.0, 0.5, "emcs")
        first = s @ (bm.plate_voltages(bm.conversion_events(512, "emcs")[0], 1.0, 0.5) - 0.5)
        self.assertAlmostEqual(float(first[bm.DRIVEN.index("BN9")]), 64.0, places=6)
        self.assertGreater(e, 64.0)

    def test_ground_parasitic_costs_its_charge(self):
        # 10 units from BP9 and from BN9 to ground: one of them visits VREF a conversion,
        # 10 * (VREF - VCM) * VREF = 5 more Cu*VREF^2 on every code
        plain = ideal_schur()
        arr = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}, c_sw={9: 10.0})
        for code in (0, 300, 511, 512, 1023):
            d = bm.conversion_energy(arr.schur(), code, 1.0, 0.5) - bm.conversion_energy(plain, code, 1.0, 0.5)
            self.assertAlmostEqual(d, 5.0, places=6)


class Netlist(unittest.TestCase):
    def test_parse_extracted_form(self):
        nl = bm.ArrayNetlist.parse(small_netlist())
        self.assertEqual(len(nl.units), 1024)                   # the dummy is dropped
        self.assertEqual(nl.group_units()[("TOPP", "BP9")], 256)
        self.assertEqual(nl.floating_extra, ["untied_substrate"])  # 1e15 ohm ties nothing
        self.assertAlmostEqual(nl.parasitic("TOPP", "0"), 100e-15)

    def test_tied_substrate_is_ground(self):
        nl = bm.ArrayNetlist.parse(small_netlist("Rsubstrate untied_substrate 0 1m\n"))
        self.assertEqual(nl.floating_extra, [])
        self.assertAlmostEqual(nl.parasitic("BP9", "0"), 200e-15)

    def test_floating_net_conserves_charge(self):
        # a floating substrate in series: TOPN to ground through 100 fF + 200 fF ... BP9, so the
        # weights differ from a grounded substrate's
        cu = {(2.1, 2.1): 10e-15}
        w_float = bm.Array(bm.ArrayNetlist.parse(small_netlist()), cu).weights()[0]
        w_tied = bm.Array(bm.ArrayNetlist.parse(small_netlist("Rsubstrate untied_substrate 0 1m\n")), cu).weights()[0]
        self.assertFalse(np.allclose(w_float, w_tied))

    def test_top_parasitic_scales_weights(self):
        cu = {(2.1, 2.1): 10e-15}
        nl = bm.ArrayNetlist.parse(small_netlist("Rsubstrate untied_substrate 0 1m\n"))
        w = bm.Array(nl, cu).weights()[0]
        # TOPP sees 100 fF, TOPN 100 fF, to ground: each side's weight is C_k / (C_T + 100 fF)
        self.assertAlmostEqual(w[0], 2560e-15 / (5120e-15 + 100e-15), places=9)

    def test_netlist_without_array_fails(self):
        with self.assertRaises(bm.ModelError):
            bm.ArrayNetlist.parse(".subckt bulrush_dacsw A B\n.ends bulrush_dacsw\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(bm.ModelError):
            bm.ArrayNetlist.parse(small_netlist("Cw9 TOPP BP1 lots\n"))
        with self.assertRaises(bm.ModelError):
            bm.ArrayNetlist.parse(small_netlist("L1 TOPP BP1 1n\n"))

    def test_missing_plate_fails(self):
        text = "\n".join(s for s in small_netlist().split("\n") if " BP3 " not in s)
        with self.assertRaises(bm.ModelError):
            bm.ArrayNetlist.parse(text)


class Codes(unittest.TestCase):
    def test_ideal_weights_give_ideal_codes(self):
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).weights()[0]
        x = np.random.default_rng(3).uniform(-1, 1, 20000)
        for scheme in ("emcs", "mcs"):
            self.assertTrue(np.array_equal(bm.convert(x, w, scheme=scheme), bm.ideal_codes(x)))

    def test_offset_shifts_codes_the_right_way(self):
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).weights()[0]
        x = np.array([0.1])
        # a positive input-referred offset adds to the input: one LSB of it raises the code by one
        self.assertEqual(int(bm.convert(x, w, v_os=1 / 512)[0]), int(bm.ideal_codes(x)[0]) + 1)

    def test_ideal_quantiser_sndr(self):
        x = bm.coherent_sine(4096, 2039, 1 - 2 ** -11)
        self.assertAlmostEqual(bm.sndr_db(bm.ideal_codes(x), 2039), 61.96, delta=0.1)
        x = bm.coherent_sine(4096, 2039, 10 ** (-0.5 / 20))
        self.assertAlmostEqual(bm.sndr_db(bm.ideal_codes(x), 2039), 61.46, delta=0.1)

    def test_parabola_inl(self):
        c = np.arange(1, 1024)
        s = (c - 1) / 1022.0
        for peak in (0.7, -0.4):
            t = c / 512.0 - 1 + peak * 4 * s * (1 - s) / 512.0
            dnl, inl = bm.transition_inl(t[None])
            self.assertAlmostEqual(float(inl[0, 511]), peak, delta=0.01)
            self.assertAlmostEqual(float(np.abs(inl).max()), abs(peak), delta=0.01)

    def test_ideal_array_has_no_inl(self):
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).weights()
        dnl, inl = bm.inl_dnl(w)
        self.assertLess(np.abs(inl).max(), 1e-9)
        self.assertLess(np.abs(dnl).max(), 1e-9)

    def test_big_msb_gives_its_mid_code_step(self):
        # cap 9 one unit too large (MCS): codes 511 and 512, either side of the first
        # decision, each span two LSB, a DNL of +1
        w = bm.Array(bm.ideal_netlist({k: (2 ** (k - 1) if k else 1) + (1 if k == 9 else 0) for k in bm.CAPS}),
                     {(1.0, 1.0): 1.0}).weights()
        dnl, _ = bm.inl_dnl(w, "mcs")
        self.assertTrue(np.allclose(dnl[0, 510:512], 1.0, atol=0.05))
        self.assertLess(float(np.abs(np.delete(dnl[0], [510, 511])).max()), 0.05)


class FullScale(unittest.TestCase):
    """The full scale that the top plates' own load sets (FS = C_T/(C_T + C_p)) and its checks."""

    def test_ideal_full_scale(self):
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}).weights()
        fs, centre, lsb = bm.full_scale(w)
        self.assertAlmostEqual(float(fs[0]), 1.0, places=12)
        self.assertAlmostEqual(float(centre[0]), 0.0, places=12)
        self.assertAlmostEqual(float(lsb[0]), 1 / 512, places=15)

    def test_top_load_sets_gain(self):
        # 512 units a side and 25.6 units of top-plate load: g = 25.6/512 = 5 %
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}, c_top=25.6).weights()
        fs, _, _ = bm.full_scale(w)
        self.assertAlmostEqual(1 / float(fs[0]) - 1, 0.05, places=9)
        x = np.linspace(-0.9, 0.9, 8) + 0.3 / 512
        self.assertAlmostEqual(bm.code_gain(x, bm.convert(x, w[0])), 0.05, delta=0.002)
        self.assertAlmostEqual(bm.code_gain(x, bm.ideal_codes(x)), 0.0, delta=0.002)

    def test_tone_sits_below_each_draws_full_scale(self):
        w = bm.Array(bm.ideal_netlist(), {(1.0, 1.0): 1.0}, c_top=25.6).weights()[0]
        rng = np.random.default_rng(1)
        amps = []

        def sample(a):
            amps.append(a)
            return bm.coherent_sine(4096, 2039, a)

        codes, margin, fs = mb.draw_record(w, 0.0, rng, 0.0, 0.0, sample)
        self.assertAlmostEqual(amps[0], 10 ** (-0.5 / 20) / 1.05, places=9)
        self.assertAlmostEqual(margin, (1 - 10 ** (-0.5 / 20)) * 512, places=6)
        self.assertTrue(0 < codes.min() and codes.max() < 1023)
        # an offset of 40 LSB eats the 28.7 LSB margin: the record clips
        _, margin, _ = mb.draw_record(w, 40 / 512 / 1.05, rng, 0.0, 0.0, sample)
        self.assertAlmostEqual(margin, (1 - 10 ** (-0.5 / 20)) * 512 - 40, places=6)


class ComparatorRuns(unittest.TestCase):
    def cell(self):
        with open(os.path.join(ROOT, "cir", "bulrush_comparator.sp")) as f:
            return f.read()

    def test_devices_found_in_the_cell(self):
        tail, pairp, pairn = mb.comparator_devices(self.cell())
        self.assertEqual(len(tail), 1)
        self.assertTrue(tail[0].startswith("xmt.m") and "pfet" in tail[0])
        self.assertTrue(len(pairp) == len(pairn) == 1)
        self.assertTrue(pairp[0].endswith("pfet_01v8_lvt") and pairn[0].endswith("pfet_01v8_lvt"))
        self.assertNotEqual(pairp, pairn)

    def test_fingers_and_shorted_dummies(self):
        # an extraction's form: the pair in fingers, a dummy with drain and source tied
        fingers = """.subckt bulrush_comparator INP INN CLK OUTP OUTN RDY VDD VSS
X0 S CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X1 DP INN S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X2 DN INP S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X3 DP INN S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X4 DN INP S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X5 S INP S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
.ends bulrush_comparator
"""
        tail, pairp, pairn = mb.comparator_devices(fingers)
        self.assertEqual(tail, ["x0.msky130_fd_pr__pfet_01v8"])
        self.assertEqual(len(pairp), 2)
        self.assertEqual(len(pairn), 2)
        with self.assertRaises(mb.BenchFail):
            mb.comparator_devices(fingers.replace("X4 DN INP", "X4 DN CLK"))

    def test_onset_of_regeneration(self):
        # a ramp (integration) hands over to an exponential with tau = 50 ps at t = 1 ns
        t = np.arange(0, 3e-9, 1e-12)
        tau, vin = 50e-12, 0.5e-3
        xd = np.where(t < 1e-9, 2 * vin * t / 1e-9, 2 * vin * np.exp((t - 1e-9) / tau))
        onset, fit = mb.regeneration_onset(t, xd, vin)
        self.assertAlmostEqual(fit, tau, delta=0.5e-12)
        self.assertLess(abs(onset - 1e-9), 0.02e-9)
        # the same input of the other sign
        onset2, _ = mb.regeneration_onset(t, -xd, -vin)
        self.assertAlmostEqual(onset2, onset)
        with self.assertRaises(mb.BenchFail):
            mb.regeneration_onset(t, np.minimum(xd, 100 * vin), vin)

    def test_probe_copy_brings_out_the_regenerating_nodes(self):
        text = mb.probe_copy(self.cell())
        first = text.split("\n")[0].split()
        self.assertEqual(first[:2], [".subckt", "bulrush_comparator_probe"])
        self.assertEqual(first[-4:], ["XP", "XN", "DP", "DN"])
        self.assertEqual(text.count("\n") + 1, len(bm.subckt_lines(self.cell(), "bulrush_comparator")[1]) + 2)
        with self.assertRaises(mb.BenchFail):
            mb.probe_copy(self.cell().replace(" XP ", " XQ "))


class Sampling(unittest.TestCase):
    def test_constant_input_settles_exponentially(self):
        tau, t = 2e-9, 10e-9
        a, b = bm.track_coefficients(lambda dt: np.full(3, 0.8), t, lambda v: np.full_like(v, tau))
        self.assertTrue(np.allclose(a, math.exp(-t / tau)))
        self.assertTrue(np.allclose(b, 0.8 * (1 - math.exp(-t / tau))))

    def test_ramp_lags_by_tau(self):
        tau, slope = 2e-9, 1e6                                        # 1 V/us
        a, b = bm.track_coefficients(lambda dt: np.array([0.5 + slope * dt]), 200e-9,
                                     lambda v: np.full_like(v, tau))
        self.assertLess(float(a[0]), 1e-20)                           # the start is forgotten
        self.assertAlmostEqual(float(b[0]), 0.5 - slope * tau, places=6)  # and the ramp lags by tau


class Worst(unittest.TestCase):
    def test_order_does_not_matter(self):
        draws = [58.1, 57.2, 60.3, 56.9, 59.0]
        self.assertEqual(bm.worst(draws, True), 56.9)
        self.assertEqual(bm.worst(draws[::-1], True), 56.9)
        self.assertEqual(bm.worst([0.3, 0.9, 0.1], False), bm.worst([0.1, 0.9, 0.3], False))

    def test_worse_of_two_corners(self):
        self.assertEqual(bm.worst([59.3, 57.8], True), 57.8)     # sndr: the lower
        self.assertEqual(bm.worst([57.8, 59.3], True), 57.8)
        self.assertEqual(bm.worst([0.26, 0.31], False), 0.31)    # INL: the larger

    def test_nan_or_nothing_fails(self):
        with self.assertRaises(bm.ModelError):
            bm.worst([58.0, float("nan")], True)
        with self.assertRaises(bm.ModelError):
            bm.worst([], True)


class BenchInputs(unittest.TestCase):
    def test_log_without_the_measure_fails(self):
        with self.assertRaises(mb.BenchFail):
            mb.echoed("unit_c_ff = 10.1\n", "ron", 4, "ron", rows=7)
        with self.assertRaises(mb.BenchFail):
            mb.echoed("ron = 0.0 198 nan 1.4\n", "ron", 4, "ron")
        self.assertEqual(mb.echoed("x\nqwin = 1 2.5\n", "qwin", 2, "dacsw"), [[1.0, 2.5]])

    def test_missing_power_files_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(mb.BenchFail):
                mb.power_result(d)
            with open(os.path.join(d, "power_energy.txt"), "w") as f:
                f.write("1 49.9\n2 31.5\n3 -0.1\n")
            with open(os.path.join(d, "power_codes.txt"), "w") as f:
                f.write("0 1126.5 512\n1 2126.5 14\n")               # conversions missing
            with self.assertRaises(mb.BenchFail):
                mb.power_result(d)

    def test_power_deck_keeps_the_bench_and_drops_the_cells(self):
        text = mb.power_deck(ROOT, "/h.spice", "/n.spice", "/w/bulrush_adc.sp")
        self.assertIn(".include /h.spice", text)
        self.assertIn(".include /w/bulrush_adc.sp", text)
        self.assertNotIn("cir/bulrush_", text)
        self.assertIn("wrdata power_plates", text)      # the early-reset order is read from it
        self.assertIn("echo \"2 $&e_ref_pj\" >> power_energy.txt", text)

    def test_bench_without_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_bench.py")], cwd=ROOT,
                              env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
