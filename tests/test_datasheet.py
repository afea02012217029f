"""Tests of tools/datasheet.py on the small run in tests/cases/datasheet."""
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
CONFIG = os.path.join(CASE, "signoff", "demo.toml")
RUN = os.path.join(CASE, "run")
DOCUMENT = f"# Demo\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter the table.\n"


def cells(lines, about):
    """The cells of the table line whose parameter starts with 'about'."""
    for line in lines:
        if line.startswith(f"| {about}"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no line for {about}")


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "run")
        shutil.copytree(RUN, self.run)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, run=None):
        return datasheet.build_table("demo run", [(CONFIG, run or self.run)], root=CASE)

    def write_values(self, lines):
        with open(os.path.join(self.run, "spec", "values.csv"), "w") as handle:
            handle.write("".join(lines))

    def values(self):
        with open(os.path.join(self.run, "spec", "values.csv")) as handle:
            return handle.readlines()

    # known figures

    def test_corners_give_min_typ_max(self):
        lines = self.table()
        self.assertEqual(cells(lines, "-3 dB cutoff")[2:8],
                         ["420", "500", "600", "kHz", "400 to 625", "met"])
        self.assertEqual(cells(lines, "THD")[2:5], ["-48", "-44", "-41"])

    def test_samples_have_no_typical(self):
        row = cells(self.table(), "Largest deviation")
        self.assertEqual(row[1], "3 mismatch samples at tt")
        self.assertEqual(row[2:5], ["0.2", "", "0.6"])
        self.assertEqual(row[8], "extracted layout")

    def test_condition_follows_the_corners(self):
        row = cells(self.table(), "Gain at 10 kHz")
        self.assertEqual(row[1], "tt, slow_cold, fast_hot, duty=0.4")
        self.assertEqual(row[2:5], ["-0.5", "-0.05", "0.25"])

    def test_single_corner_goes_to_its_limit_side(self):
        lines = self.table()
        self.assertEqual(cells(lines, "Analog supply current in power-down")[1:5],
                         ["fast_hot", "", "", "68"])
        noise = cells(lines, "Output noise")
        self.assertEqual(noise[2:5], ["", "240", ""])
        self.assertEqual(noise[6:8], ["at most 250 (stretch)", "met, stretch"])

    def test_status_comes_from_the_report(self):
        lines = self.table()
        self.assertEqual(cells(lines, "Attenuation")[2:8],
                         ["36", "45", "50", "dB", "at least 38", "**not met**"])
        self.assertEqual(cells(lines, "Cutoff of the model")[1:8],
                         ["no figure", "", "", "", "%", "at most 3", "**not met**, no figure"])

    def test_order_of_the_values_does_not_matter(self):
        forward = self.table()
        lines = self.values()
        self.write_values(lines[:1] + lines[:0:-1])
        backward = self.table()
        for about in ("-3 dB cutoff", "Attenuation", "THD", "Largest deviation", "Gain at 10 kHz"):
            self.assertEqual(cells(backward, about)[2:], cells(forward, about)[2:])
        self.assertEqual(cells(backward, "Attenuation")[2:5], ["36", "45", "50"])

    def test_typical_is_tt_wherever_it_stands(self):
        lines = self.values()
        swapped = [line.replace("cutoff,tt,500", "cutoff,tt,410").replace(
            "cutoff,slow_cold,420", "cutoff,slow_cold,500") for line in lines]
        self.write_values(swapped)
        self.assertEqual(cells(self.table(), "-3 dB cutoff")[2:5], ["410", "410", "600"])

    # broken inputs

    def test_missing_values_fail(self):
        os.remove(os.path.join(self.run, "spec", "values.csv"))
        with self.assertRaises(datasheet.DatasheetError):
            self.table()

    def test_garbled_values_fail(self):
        lines = self.values()
        cases = [
            lines[1:],
            lines[:1] + ["cutoff,tt,5OO,kHz,schematic\n"] + lines[2:],
            lines[:1] + ["cutoff,tt,500,kHz\n"] + lines[2:],
            lines[:1] + ["cutoff,tt,500,MHz,schematic\n"] + lines[2:],
            lines[:1] + ["cutoff,tt,nan,kHz,schematic\n"] + lines[2:],
            lines + ["cutoff,tt,500,kHz,schematic\n"],
            lines + ["gain,tt,0.1,dB,schematic\n"],
            lines + ["shape,tt sample 4,0.3,dB,drawn\n"],
        ]
        for case in cases:
            with self.subTest(case=case[:2]):
                self.write_values(case)
                with self.assertRaises(datasheet.DatasheetError):
                    self.table()

    def test_passed_row_without_figure_fails(self):
        self.write_values([line for line in self.values() if not line.startswith("thd,")])
        with self.assertRaises(datasheet.DatasheetError):
            self.table()

    def test_report_without_status_fails(self):
        path = os.path.join(self.run, "report.json")
        with open(path) as handle:
            report = json.load(handle)
        report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
        with open(path, "w") as handle:
            json.dump(report, handle)
        with self.assertRaises(datasheet.DatasheetError):
            self.table()
        with open(path, "w") as handle:
            handle.write('{"checks": {"spec": ')
        with self.assertRaises(datasheet.DatasheetError):
            self.table()

    # the document

    def test_document_gets_the_table_between_markers(self):
        document = os.path.join(self.folder, "sheet.md")
        with open(document, "w") as handle:
            handle.write(DOCUMENT)
        result = subprocess.run(
            [sys.executable, os.path.join(ROOT, "tools", "datasheet.py"), "demo run",
             document, f"{CONFIG}={self.run}"], cwd=CASE, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(document) as handle:
            text = handle.read()
        self.assertNotIn("old table", text)
        self.assertIn("of the demo run.", text)
        self.assertTrue(text.startswith("# Demo\n\n" + datasheet.BEGIN + "\n"))
        self.assertTrue(text.endswith(datasheet.END + "\n\nAfter the table.\n"))

    def test_document_without_markers_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.replace_between_markers("# Demo\n", ["row"])
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.replace_between_markers(DOCUMENT + datasheet.BEGIN + "\n", ["row"])

    def test_missing_run_folder_exits_nonzero(self):
        document = os.path.join(self.folder, "sheet.md")
        with open(document, "w") as handle:
            handle.write(DOCUMENT)
        result = subprocess.run(
            [sys.executable, os.path.join(ROOT, "tools", "datasheet.py"), "demo run",
             document, f"{CONFIG}={os.path.join(self.folder, 'nothing')}"],
            cwd=CASE, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        with open(document) as handle:
            self.assertEqual(handle.read(), DOCUMENT)


if __name__ == "__main__":
    unittest.main()
