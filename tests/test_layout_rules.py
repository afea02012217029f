"""Tests of tools/layout_rules.py on tiny layouts written here with klayout.db.

Each layout's worst figure is known from its geometry; the printed figure must match within
TOL, so a halved distance, a Manhattan instead of a Euclidean measure, or a swapped width and
run condition fails.
"""
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ET

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "layout_rules.py")
TOL = 0.005   # um

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5))]   # substrate tie at x 0..1


def lu(figure):
    """The LU.b figure: the distance from the farthest N+ point to a tie."""
    match = re.search(r"farthest N\+ active ([\d.]+) um", figure)
    return float(match.group(1)) if match else None


def space(figure):
    """The wide-line figure: (kit rule, space, run, needed space)."""
    match = re.search(r"(\S+) on \S+: space ([\d.]+) um over a run of ([\d.]+) um .*needs ([\d.]+)",
                      figure)
    return (match.group(1), *map(float, match.group(2, 3, 4))) if match else None


class LayoutRules(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def gds(self, shapes, name="case", top="wave_l1"):
        """Writes shapes, a list of ((layer, datatype), (x1, y1, x2, y2) in um), to a GDS."""
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for ld, box in shapes:
            cell.shapes(layout.layer(*ld)).insert(db.DBox(*box))
        path = os.path.join(self.tmp.name, name + ".gds")
        layout.write(path)
        return path

    def run_script(self, *args):
        proc = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                              timeout=60)
        lines = {}
        for line in proc.stdout.splitlines():
            match = re.match(r"(LU\.b|wide-line spacing): (\d+) violations?; (.*): (pass|FAIL)$", line)
            if match:
                lines[match.group(1)] = (int(match.group(2)), match.group(3), match.group(4))
        return proc.returncode, lines, proc.stdout + proc.stderr

    def check(self, shapes, code, lu_count=0, lu_far=None, wide_count=0, wide=None):
        """Runs the script on shapes; wide is (kit rule, space, run, needed) or None for no
        figure; lu_far is the farthest N+ distance or None for no figure."""
        rc, lines, out = self.run_script(self.gds(shapes))
        self.assertEqual(rc, code, out)
        self.assertEqual(set(lines), {"LU.b", "wide-line spacing"}, out)
        count, figure, verdict = lines["LU.b"]
        self.assertEqual((count, verdict), (lu_count, "FAIL" if lu_count else "pass"), out)
        if lu_far is None:
            self.assertIsNone(lu(figure), out)
        else:
            self.assertAlmostEqual(lu(figure), lu_far, delta=TOL, msg=out)
        count, figure, verdict = lines["wide-line spacing"]
        self.assertEqual((count, verdict), (wide_count, "FAIL" if wide_count else "pass"), out)
        if wide is None:
            self.assertIsNone(space(figure), out)
        else:
            got = space(figure)
            self.assertIsNotNone(got, out)
            self.assertEqual(got[0], wide[0], out)
            for g, w in zip(got[1:], wide[1:]):
                self.assertAlmostEqual(g, w, delta=TOL, msg=out)

    # A clean block: N+ 15 um from the tie, a wide Metal1 line 0.25 um from its neighbour
    def test_clean(self):
        self.check(TIE + [(ACTIV, (14, 0, 16, 1)),
                          (M1, (0, 5, 3, 5.5)), (M1, (0, 5.75, 3, 5.95))],
                   0, lu_far=15.0, wide=("M1.e", 0.25, 3.0, 0.22))

    # LU.b
    def test_nplus_25um_from_tie_fails(self):   # the area starts 25 um from the tie
        self.check(TIE + [(ACTIV, (26, 0, 27, 1))], 1, lu_count=1, lu_far=26.0)

    def test_nplus_partly_beyond_20um_fails(self):   # near end 10 um, far end 25 um
        self.check(TIE + [(ACTIV, (11, 0, 26, 1))], 1, lu_count=1, lu_far=25.0)

    def test_nplus_between_two_ties_measured_inside(self):   # farthest point mid-strip
        self.check(TIE + [(ACTIV, (51, 0, 52, 1)), (PSD, (50.5, -0.5, 52.5, 1.5)),
                          (ACTIV, (1.5, 0, 50.5, 1))], 1, lu_count=1, lu_far=25.0)

    def test_distance_is_euclidean(self):   # corner (16, 16) to corner (1, 1)
        self.check(TIE + [(ACTIV, (15, 15, 16, 16))], 1, lu_count=1, lu_far=15 * 2 ** 0.5)

    def test_tie_inside_nwell_is_no_tie(self):
        # P+ at 34..35 sits in NWell (no tie); the N+ at 36..37 in NWell is not measured;
        # the N+ at 48..49 is 14 um from that P+ but 48 um from the real tie
        self.check(TIE + [(NWELL, (30, -5, 40, 6)), (ACTIV, (34, 0, 35, 1)),
                          (PSD, (33.5, -0.5, 35.5, 1.5)), (ACTIV, (36, 0, 37, 1)),
                          (ACTIV, (48, 0, 49, 1))], 1, lu_count=1, lu_far=48.0)

    def test_no_tie_fails(self):
        rc, lines, out = self.run_script(self.gds([(ACTIV, (0, 0, 1, 1))]))
        self.assertEqual(rc, 1, out)
        self.assertEqual(lines["LU.b"][0:3:2], (1, "FAIL"), out)

    # Wide-line spacing
    def test_metal1_wide_line_at_018_fails(self):
        self.check([(M1, (0, 0, 2, 0.5)), (M1, (0, 0.68, 2, 0.88))],
                   1, wide_count=1, wide=("M1.e", 0.18, 2.0, 0.22))

    def test_metal1_narrow_lines_at_018_pass(self):   # 0.25 and exactly 0.30 are not wider than 0.3
        self.check([(M1, (0, 0, 2, 0.25)), (M1, (0, 0.43, 2, 0.68)),
                    (M1, (5, 0, 7, 0.3)), (M1, (5, 0.48, 7, 0.68))], 0)

    def test_metal1_line_of_031_at_018_fails(self):
        self.check([(M1, (0, 0, 2, 0.31)), (M1, (0, 0.49, 2, 0.69))],
                   1, wide_count=1, wide=("M1.e", 0.18, 2.0, 0.22))

    def test_metal1_short_run_passes(self):   # 0.8 um, and exactly 1.0 um, is not over 1 um
        self.check([(M1, (0, 0, 5, 0.5)), (M1, (1, 0.68, 1.8, 0.88)),
                    (M1, (3, 0.68, 4, 0.88))], 0)

    def test_wide_head_on_thin_line_is_measured_on_the_head(self):
        # a 0.2 um line with a 1 x 1 um head; the neighbour runs 0.2 um below both, but the
        # run beside the wide head is only 1 um
        self.check([(M1, (0, 0, 10, 0.2)), (M1, (10, 0, 11, 1)), (M1, (0, -0.4, 11, -0.2))], 0)

    def test_two_wide_lines_facing_fail_once(self):
        self.check([(M1, (0, 0, 2, 0.5)), (M1, (0, 0.7, 2, 1.2))],
                   1, wide_count=1, wide=("M1.e", 0.2, 2.0, 0.22))

    def test_slot_in_a_wide_line_fails(self):
        self.check([(M1, (0, 0, 0.5, 3)), (M1, (0.7, 0, 1.2, 3)), (M1, (0, -0.5, 1.2, 0))],
                   1, wide_count=1, wide=("M1.e", 0.2, 3.0, 0.22))

    def test_metal2_wide_line_at_020_fails(self):
        self.check([(M2, (0, 0, 3, 0.5)), (M2, (0, 0.7, 3, 0.9))],
                   1, wide_count=1, wide=("M2.e", 0.2, 3.0, 0.24))

    def test_metal2_line_of_039_at_020_passes(self):
        self.check([(M2, (0, 0, 3, 0.39)), (M2, (0, 0.59, 3, 0.79))], 0)

    def test_12um_lines_over_12um_at_04_fail(self):
        self.check([(M3, (0, 0, 12, 12)), (M3, (12.4, 0, 24.4, 12))],
                   1, wide_count=1, wide=("M3.f", 0.4, 12.0, 0.6))

    def test_12um_lines_over_8um_at_05_pass(self):   # run below 10 um: only the 0.24 um rule
        self.check([(M3, (0, 0, 12, 12)), (M3, (12.5, 4, 24.5, 16))],
                   0, wide=("M3.e", 0.5, 8.0, 0.24))

    def test_8um_lines_over_12um_at_04_pass(self):   # width below 10 um: only the 0.24 um rule
        self.check([(M1, (0, 0, 8, 12)), (M1, (8.4, 0, 16.4, 12))],
                   0, wide=("M1.e", 0.4, 12.0, 0.22))

    def test_topmetal2_6um_lines_at_4um_over_60um_fail(self):
        self.check([(TM2, (0, 0, 6, 60)), (TM2, (10, 0, 16, 60))],
                   1, wide_count=1, wide=("TM2.bR", 4.0, 60.0, 5.0))

    def test_topmetal2_passing_cases(self):
        # 6 um lines over a 40 um run; 4 um lines over 60 um; 6 um lines under IND
        self.check([(TM2, (0, 0, 6, 60)), (TM2, (10, 20, 16, 80)),
                    (TM2, (100, 0, 104, 60)), (TM2, (108, 0, 112, 60)),
                    (IND, (190, -10, 230, 70)), (TM2, (200, 0, 206, 60)), (TM2, (210, 0, 216, 60))],
                   0)

    # Inputs that cannot be measured
    def test_missing_gds_fails(self):
        rc, _, out = self.run_script(os.path.join(self.tmp.name, "none.gds"))
        self.assertEqual(rc, 2, out)

    def test_garbled_gds_fails(self):
        path = os.path.join(self.tmp.name, "garbled.gds")
        with open(path, "wb") as f:
            f.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 2)
        rc, _, out = self.run_script(path)
        self.assertEqual(rc, 2, out)

    def test_truncated_gds_fails(self):
        path = self.gds(TIE + [(ACTIV, (14, 0, 16, 1))])
        with open(path, "rb") as f:
            data = f.read()
        with open(path, "wb") as f:
            f.write(data[:len(data) // 2])
        rc, _, out = self.run_script(path)
        self.assertEqual(rc, 2, out)

    def test_top_cell(self):
        path = self.gds(TIE + [(ACTIV, (14, 0, 16, 1))])
        self.assertEqual(self.run_script(path, "wave_l1")[0], 0)
        rc, _, out = self.run_script(path, "wave_c1")
        self.assertEqual(rc, 2, out)

    def test_two_top_cells_need_a_name(self):
        layout = db.Layout()
        for name in ("a", "b"):
            layout.create_cell(name).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
        path = os.path.join(self.tmp.name, "two.gds")
        layout.write(path)
        self.assertEqual(self.run_script(path)[0], 2)
        self.assertEqual(self.run_script(path, "b")[0], 0)

    def test_empty_or_undefined_cells_fail(self):
        self.assertEqual(self.run_script(self.gds([]))[0], 2)
        layout = db.Layout()
        top, sub = layout.create_cell("wave_l1"), layout.create_cell("missing")
        top.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans()))
        sub.ghost_cell = True   # written as a reference without a definition
        path = os.path.join(self.tmp.name, "ghost.gds")
        layout.write(path)
        self.assertEqual(self.run_script(path)[0], 2)


class KitNumbers(unittest.TestCase):
    """The script's layer numbers and rule values are the kit's."""

    def setUp(self):
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        for tech in (os.path.join(root, "libs.tech/klayout/tech"),
                     os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech")):
            if os.path.isdir(tech):
                self.tech = tech
                break
        else:
            self.skipTest("the kit's klayout tech folder is not installed")
        sys.path.insert(0, os.path.dirname(SCRIPT))
        import layout_rules
        self.rules = layout_rules

    def test_layers(self):
        lyp = {}
        for props in ET.parse(os.path.join(self.tech, "sg13g2.lyp")).getroot().iter("properties"):
            name, source = props.findtext("name"), props.findtext("source")
            if name and source and re.fullmatch(r"\d+/\d+", source):
                lyp[name] = tuple(map(int, source.split("/")))
        r = self.rules
        for name, ld in [("Activ.drawing", r.ACTIV), ("pSD.drawing", r.PSD),
                         ("nSD.block", r.NSD_BLOCK), ("NWell.drawing", r.NWELL),
                         ("PWell.block", r.PWELL_BLOCK), ("DigiSub.drawing", r.DIGISUB),
                         ("IND.drawing", r.IND)]:
            self.assertEqual(lyp[name], ld, name)
        for name, _, ld, *_ in r.WIDE_RULES:
            self.assertEqual(lyp[name + ".drawing"], ld, name)

    def test_rule_values(self):
        with open(os.path.join(self.tech, "drc/rule_decks/sg13g2_tech_default.json")) as f:
            text = json.load(f)
        values = {}
        def walk(node):   # the values sit in a nested table
            if isinstance(node, dict):
                for key, value in node.items():
                    if isinstance(value, (int, float)):
                        values[key] = float(value)
                    walk(value)
        walk(text)
        self.assertEqual(values["LU_b"], self.rules.LU_B)
        for _, rule, _, width, run, space in self.rules.WIDE_RULES:
            key = {"M1": "M1", "TM2": "TM2"}.get(rule.split(".")[0], "Mn") + "_" + rule.split(".")[1]
            self.assertEqual((values[key], values[key + "_w"], values[key + "_cr"]),
                             (space, width, run), rule)


if __name__ == "__main__":
    unittest.main()
