import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))

import psct  # noqa: E402

CASES = os.path.join(HERE, "cases")


class InsertionLoss(unittest.TestCase):
    def test_known_answer(self):
        # k 0.8, Qp 11.6, Qs 9: 1.06 dB
        self.assertAlmostEqual(psct.insertion_loss_min_db(0.8, 11.6, 9.0), 1.060, delta=0.003)

    def test_ideal_limit(self):
        self.assertLess(psct.insertion_loss_min_db(1.0, 1e6, 1e6), 0.01)

    def test_quality_factor_doubled(self):
        # twice the Q on both coils roughly halves the loss in dB, so a lost factor of 2 shows
        self.assertAlmostEqual(psct.insertion_loss_min_db(0.8, 23.2, 18.0), 0.528, delta=0.005)

    def test_primary_and_secondary_enter_as_a_product(self):
        self.assertAlmostEqual(psct.insertion_loss_min_db(0.8, 9.0, 11.6),
                               psct.insertion_loss_min_db(0.8, 11.6, 9.0), places=12)

    def test_lower_coupling_loses_more(self):
        self.assertGreater(psct.insertion_loss_min_db(0.6, 11.6, 9.0), psct.insertion_loss_min_db(0.8, 11.6, 9.0))

    def test_bad_values_fail(self):
        for k, qp, qs in ((-0.8, 11.6, 9.0), (0.8, 0.0, 9.0), (1.2, 11.6, 9.0), (float("nan"), 11.6, 9.0),
                          ("0.8", 11.6, 9.0)):
            with self.assertRaises(psct.ModelError):
                psct.insertion_loss_min_db(k, qp, qs)


class Eigenvalue(unittest.TestCase):
    def pair_on_one_half(self, mutual):
        return [[1.0, mutual, 0.8], [mutual, 1.0, 0.8], [0.8, 0.8, 1.0]]

    def test_known_answer(self):
        # (1 - a)(1 + a - 2k^2) vanishes at a = 2k^2 - 1 = 0.28; at a = 0.3 the least eigenvalue is 0.0087
        self.assertAlmostEqual(psct.least_eigenvalue(self.pair_on_one_half(0.3)), 0.00873, delta=0.0002)
        self.assertAlmostEqual(psct.least_eigenvalue(self.pair_on_one_half(0.28)), 0.0, delta=1e-9)

    def test_sign_below_the_bound(self):
        self.assertLess(psct.least_eigenvalue(self.pair_on_one_half(0.2)), -0.02)

    def test_order_does_not_matter(self):
        matrix = np.array(self.pair_on_one_half(0.45))
        for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
            permuted = matrix[np.ix_(order, order)]
            self.assertAlmostEqual(psct.least_eigenvalue(permuted), 0.0715, delta=0.0005)

    def test_worst_of_two_blocks_in_both_orders(self):
        good = np.array(self.pair_on_one_half(0.45))
        poor = np.array(self.pair_on_one_half(0.3))
        for first, second, want in ((good, poor, 0.00873), (poor, good, 0.00873)):
            matrix = np.eye(6)
            matrix[:3, :3] = first
            matrix[3:, 3:] = second
            self.assertAlmostEqual(psct.least_eigenvalue(matrix), want, delta=0.0002)

    def test_bad_matrices_fail(self):
        for matrix in ([[1.0, 0.5], [0.4, 1.0]], [[2.0, 0.1], [0.1, 1.0]], [[1.0]], [[1.0, float("nan")], [float("nan"), 1.0]]):
            with self.assertRaises(psct.ModelError):
                psct.least_eigenvalue(matrix)


class Netlist(unittest.TestCase):
    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "psct.py"), *arguments],
                              capture_output=True, text=True)

    def test_case_netlist(self):
        names, inductors, matrix = psct.read_couplings(os.path.join(CASES, "two_primaries.spice"), "pair")
        self.assertEqual(names, ["lp1", "lp2", "ls"])
        self.assertAlmostEqual(inductors["ls"], 1.9e-9)
        self.assertAlmostEqual(matrix[0, 2], 0.8)
        self.assertAlmostEqual(matrix[0, 1], 0.3)
        self.assertAlmostEqual(psct.least_eigenvalue(matrix), 0.00873, delta=0.0002)

    def test_project_combiner_is_passive(self):
        result = self.run_tool(os.path.join(HERE, "..", "ip", "pa_coils.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("il_min_db = 1.06", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_tool(os.path.join(CASES, "no_such_file.spice"))
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_netlist_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(".subckt pa_psct a b\nL1 a b\nK1 L1 L2 zero\n.ends\n")
        try:
            result = self.run_tool(handle.name)
            self.assertNotEqual(result.returncode, 0)
        finally:
            os.unlink(handle.name)

    def test_not_passive_fails(self):
        result = self.run_tool(os.path.join(CASES, "two_primaries.spice"), "--subckt", "pair_loose")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not positive definite", result.stderr)


if __name__ == "__main__":
    unittest.main()
