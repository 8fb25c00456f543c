"""Tests of the logic bench's, the flow's and the logic netlist's readers"""
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402
import logic  # noqa: E402
import logic_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 0.7 / 32

# kit pins of the three cells in the small netlist, in their SPICE order
LIBRARY = """\
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""
DIRECTIONS = {
    ("sky130_fd_sc_hd__conb_1", "HI"): "output", ("sky130_fd_sc_hd__conb_1", "LO"): "output",
    ("sky130_fd_sc_hd__dfrtn_1", "CLK_N"): "input", ("sky130_fd_sc_hd__dfrtn_1", "D"): "input",
    ("sky130_fd_sc_hd__dfrtn_1", "RESET_B"): "input", ("sky130_fd_sc_hd__dfrtn_1", "Q"): "output",
    ("sky130_fd_sc_hd__inv_1", "A"): "input", ("sky130_fd_sc_hd__inv_1", "Y"): "output",
}


def taps(text):
    """Return the ideal parameters' taps as {code: {k: volts}}."""
    found = {}
    for code, k, volts in re.findall(r"^tap (\d+) (\d+) (\S+)$", text, re.MULTILINE):
        found.setdefault(int(code), {})[int(k)] = float(volts)
    return found


class LogicBench(unittest.TestCase):

    def test_clean_log(self):
        print("logic: a clean log gives no failures and no unknowns", flush=True)
        figures = logic.read_figures((CASES / "logic_log_clean.txt").read_text())
        self.assertEqual(figures, {"failures": 0, "reset_unknowns": 0})

    def test_faulted_log(self):
        print("logic: a faulted log gives its counts exactly", flush=True)
        figures = logic.read_figures((CASES / "logic_log_faulted.txt").read_text())
        self.assertEqual(figures, {"failures": 388, "reset_unknowns": 2})

    def test_missing_figure_fails(self):
        print("logic: a log without reset_unknowns fails", flush=True)
        with self.assertRaises(ValueError):
            logic.read_figures((CASES / "logic_log_no_reset.txt").read_text())

    def test_garbled_figure_fails(self):
        print("logic: a garbled count fails", flush=True)
        with self.assertRaises(ValueError):
            logic.read_figures((CASES / "logic_log_garbled.txt").read_text())

    def test_unfinished_run_fails(self):
        print("logic: a run that did not reach $finish fails", flush=True)
        with self.assertRaises(ValueError):
            logic.read_figures((CASES / "logic_log_unfinished.txt").read_text())

    def test_repeated_figure_fails(self):
        print("logic: a count printed twice fails", flush=True)
        text = (CASES / "logic_log_clean.txt").read_text() + "failures = 0\n"
        with self.assertRaises(ValueError):
            logic.read_figures(text)

    def test_ideal_thresholds(self):
        print("logic: the ideal ladder puts T1 and T31 at -15 and +15 LSB at code 8", flush=True)
        ladder = taps(logic.ideal_parameters())
        self.assertEqual(sorted(ladder), list(range(16)))
        threshold = {k: ladder[8][k] - ladder[8][32 - k] for k in range(1, 32)}
        self.assertAlmostEqual(threshold[31] / LSB, 15.0, places=4)
        self.assertAlmostEqual(threshold[1] / LSB, -15.0, places=4)
        self.assertAlmostEqual(threshold[17] / LSB, 1.0, places=4)

    def test_ideal_span_step(self):
        print("logic: each trim code widens the ideal span by 0.5 LSB", flush=True)
        ladder = taps(logic.ideal_parameters())
        span = {code: (ladder[code][31] - ladder[code][1]) * 2 / LSB for code in ladder}
        self.assertAlmostEqual(span[9] - span[8], 0.5, places=4)
        self.assertAlmostEqual(span[8] - span[0], 4.0, places=4)


class Flow(unittest.TestCase):

    def test_timing_report(self):
        print("flow: the slow corner's report gives its slack and routing counts", flush=True)
        figures = flow.timing_figures((CASES / "flow_report_slow.txt").read_text())
        self.assertEqual(figures, {"setup": -0.6637, "hold": 0.2055, "antenna": 0, "routed": 305, "unrouted": 0})

    def test_missing_hold_fails(self):
        print("flow: a report without hold slack fails", flush=True)
        text = (CASES / "flow_report_slow.txt").read_text().replace("worst slack min", "slack min")
        with self.assertRaises(ValueError):
            flow.timing_figures(text)

    def test_garbled_slack_fails(self):
        print("flow: a garbled slack fails", flush=True)
        text = (CASES / "flow_report_slow.txt").read_text().replace("max -0.6637", "max -0.66x7")
        with self.assertRaises(ValueError):
            flow.timing_figures(text)

    def test_nothing_routed_fails(self):
        print("flow: a report that found no routed net fails", flush=True)
        text = (CASES / "flow_report_slow.txt").read_text().replace("routed nets: 305", "routed nets: 0")
        with self.assertRaises(ValueError):
            flow.timing_figures(text)

    def test_worst_of_two_corners(self):
        print("flow: the worst slack each way is taken, whichever corner comes first", flush=True)
        slow = flow.timing_figures((CASES / "flow_report_slow.txt").read_text())
        fast = flow.timing_figures((CASES / "flow_report_fast.txt").read_text())
        fast["unrouted"] = 3
        for order in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            result = flow.combine(order, drc=2)
            self.assertEqual(result, {"setup_slack_ns": -0.6637, "hold_slack_ns": 0.0888, "route_violations": 5})

    def test_router_count(self):
        print("flow: the router's last count is taken when its report agrees", flush=True)
        log = (CASES / "flow_route_log.txt").read_text()
        self.assertEqual(flow.route_drc_count(log, (CASES / "flow_drc_two.rpt").read_text()), 2)
        self.assertEqual(flow.route_drc_count(log.replace("= 2.", "= 0."), ""), 0)

    def test_router_disagreement_fails(self):
        print("flow: a router count that its report does not list fails", flush=True)
        with self.assertRaises(ValueError):
            flow.route_drc_count((CASES / "flow_route_log.txt").read_text(), "")

    def test_router_without_count_fails(self):
        print("flow: a route log without a count fails", flush=True)
        with self.assertRaises(ValueError):
            flow.route_drc_count("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


class LogicNetlist(unittest.TestCase):

    def convert(self, text):
        _, ports, instances = logic_netlist.parse_netlist(text)
        spice, count, used = logic_netlist.subcircuit(ports, instances, LIBRARY, DIRECTIONS, "test")
        return spice, count, used

    def test_small_netlist(self):
        print("logic_netlist: three cells keep their kit pin order on vddd and vssd", flush=True)
        spice, count, used = self.convert((CASES / "logic_netlist_small.v").read_text())
        self.assertEqual(count, 3)
        self.assertIn("x0 clk therm10 n_007_ vssd vssd vddd vddd captured10 sky130_fd_sc_hd__dfrtn_1\n", spice)
        self.assertIn("x1 pd vssd vssd vddd vddd n_007_ sky130_fd_sc_hd__inv_1\n", spice)
        self.assertIn("x2 vssd vssd vddd vddd open_2_hi valid sky130_fd_sc_hd__conb_1\n", spice)
        self.assertIn("cwire_captured10 captured10 vssd", spice)
        self.assertNotIn("cwire_valid", spice)

    def test_left_out_input_fails(self):
        print("logic_netlist: an input left out fails", flush=True)
        text = (CASES / "logic_netlist_small.v").read_text().replace("    .A(pd),\n", "")
        with self.assertRaises(ValueError):
            self.convert(text)

    def test_assign_fails(self):
        print("logic_netlist: a statement it cannot read fails", flush=True)
        text = (CASES / "logic_netlist_small.v").read_text().replace("endmodule", "  assign dout[0] = pd;\nendmodule")
        with self.assertRaises(ValueError):
            self.convert(text)

    def test_constant_fails(self):
        print("logic_netlist: a pin tied to a constant fails", flush=True)
        text = (CASES / "logic_netlist_small.v").read_text().replace(".D(therm[10])", ".D(1'b0)")
        with self.assertRaises(ValueError):
            self.convert(text)

    def test_macro_without_cosimulation(self):
        print("logic_netlist: the macro loses its co-simulated logic and gains the gates", flush=True)
        macro = logic_netlist.macro_with_gates((ROOT / "spice" / "natwakeflash.spice").read_text())
        self.assertNotIn("alogic", macro)
        self.assertNotIn("d_cosim", macro)
        self.assertEqual(len(re.findall(r"^xlogic clkl sleep therm1 .* vddd vssd nwf_logic$", macro, re.MULTILINE)), 1)
        self.assertEqual(len(re.findall(r"^xcore ", macro, re.MULTILINE)), 1)

    def test_macro_without_the_logic_fails(self):
        print("logic_netlist: a macro whose logic is not the expected XSPICE devices fails", flush=True)
        text = (ROOT / "spice" / "natwakeflash.spice").read_text()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("alogic_out"))
        with self.assertRaises(ValueError):
            logic_netlist.macro_with_gates(text)


if __name__ == "__main__":
    unittest.main()
