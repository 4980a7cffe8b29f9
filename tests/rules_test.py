#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules_test.py  known-answer cases for the layout rule script
# ------------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# ---------------------------------------------------------------- kit layers
# Written out from the kit's layer properties rather than taken from the
# script, so that a wrong number in the script misses the drawn shapes.
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "nSD.block": (7, 21),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, line wider than, run longer than, space, narrow line width (um)
SPACING = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22, 0.2),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60, 0.2),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24, 0.2),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60, 0.2),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24, 0.2),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60, 0.2),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24, 0.2),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60, 0.2),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24, 0.2),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60, 0.2),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00, 2.0),
]
RULES = ["LU.b"] + [case[0] for case in SPACING]

LINE = re.compile(r"(\S+) (\S+) violations = (\d+) worst_um = (none|\d+\.\d{3})( \(.+\))?")

LU_TOLERANCE      = 0.005
SPACING_TOLERANCE = 0.0005


# ---------------------------------------------------------------- drawing
def draw(path, shapes, cell_name=None, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name or Path(path).stem)
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    for index, (child_shapes, dx, dy) in enumerate(children):
        child = layout.create_cell(f"child{index}")
        for layer, x1, y1, x2, y2 in child_shapes:
            child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def run_rules(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = rules.main([str(argument) for argument in arguments])
    results = {}
    for line in out.getvalue().splitlines():
        match = LINE.fullmatch(line)
        if not match:
            raise AssertionError(f"unparsed line from the script: {line!r}")
        cell, rule, count, worst, note = match.groups()
        results[(cell, rule)] = (int(count), None if worst == "none" else float(worst),
                                 (note or "").strip(" ()"))
    return code, results, err.getvalue()


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def check(self, shapes, name="block", children=()):
        gds = draw(self.path / f"{name}.gds", shapes, children=children)
        code, results, errors = run_rules(gds)
        self.assertEqual(errors, "")
        self.assertEqual(sorted(rule for _, rule in results), sorted(RULES))
        self.assertEqual(code, 1 if any(count for count, _, _ in results.values()) else 0)
        return {rule: value for (_, rule), value in results.items()}

    def assertWorst(self, value, expected, tolerance):
        self.assertIsNotNone(value)
        self.assertAlmostEqual(value, expected, delta=tolerance)


# ---------------------------------------------------------------- LU.b
class LatchupTest(Case):

    def test_known_distance(self):
        result = self.check(tie(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        self.assertEqual(result["LU.b"][0], 0)
        self.assertWorst(result["LU.b"][1], 12.0, LU_TOLERANCE)

    def test_just_inside(self):
        result = self.check(tie(0, 0, 1, 10) + nplus(15, 4, 20.9, 6))
        self.assertEqual(result["LU.b"][0], 0)
        self.assertWorst(result["LU.b"][1], 19.9, LU_TOLERANCE)

    def test_just_outside(self):
        result = self.check(tie(0, 0, 1, 10) + nplus(15, 4, 21.1, 6))
        self.assertEqual(result["LU.b"][0], 1)
        self.assertWorst(result["LU.b"][1], 20.1, LU_TOLERANCE)

    # A square or diamond distance would judge both diagonal cases alike.
    def test_diagonal_inside(self):
        result = self.check(tie(0, 0, 1, 1) + nplus(14.9, 14.9, 15.1, 15.1))
        self.assertEqual(result["LU.b"][0], 0)
        self.assertWorst(result["LU.b"][1], 14.1 * 2 ** 0.5, LU_TOLERANCE)

    def test_diagonal_outside(self):
        result = self.check(tie(0, 0, 1, 1) + nplus(15.5, 15.5, 15.6, 15.6))
        self.assertEqual(result["LU.b"][0], 1)
        self.assertWorst(result["LU.b"][1], 14.6 * 2 ** 0.5, LU_TOLERANCE)

    def test_far_part_of_one_area(self):
        result = self.check(tie(0, 0, 1, 10) + nplus(5, 4, 30, 6))
        self.assertEqual(result["LU.b"][0], 1)
        self.assertWorst(result["LU.b"][1], 29.0, LU_TOLERANCE)

    def test_worst_in_both_orders(self):
        near, far = nplus(20, 10, 26, 12), nplus(20, 50, 31, 52)
        for order in (near + far, far + near):
            with self.subTest(first=order[0]):
                result = self.check(tie(0, 0, 1, 100) + order)
                self.assertEqual(result["LU.b"][0], 2)
                self.assertWorst(result["LU.b"][1], 30.0, LU_TOLERANCE)

    def test_nplus_inside_nwell_is_not_judged(self):
        area = nplus(40, 4, 42, 6)
        result = self.check(tie(0, 0, 1, 10) + area + [("NWell", 38, 2, 44, 8)])
        self.assertEqual(result["LU.b"][0], 0)
        result = self.check(tie(0, 0, 1, 10) + area)
        self.assertEqual(result["LU.b"][0], 1)
        self.assertWorst(result["LU.b"][1], 41.0, LU_TOLERANCE)

    def test_no_nplus_outside_nwell(self):
        pmos = [("Activ", 40, 4, 42, 6), ("pSD", 40, 4, 42, 6), ("NWell", 38, 2, 44, 8)]
        result = self.check(tie(0, 0, 1, 10) + pmos)
        self.assertEqual(result["LU.b"][:2], (0, None))
        self.assertEqual(result["LU.b"][2], "no N+ active outside NWell")

    def test_activ_without_psd_is_no_tie(self):
        result = self.check(nplus(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        self.assertEqual(result["LU.b"][0], 2)
        self.assertEqual(result["LU.b"][2], "no substrate tie")

    def test_pplus_inside_nwell_is_no_tie(self):
        pmos = [("Activ", 5, 4, 6, 6), ("pSD", 5, 4, 6, 6), ("NWell", 4, 3, 7, 7)]
        result = self.check(tie(-30, 0, -29, 10) + pmos + nplus(11, 4, 13, 6))
        self.assertEqual(result["LU.b"][0], 1)
        self.assertWorst(result["LU.b"][1], 42.0, LU_TOLERANCE)

    def test_nsd_block_is_not_nplus(self):
        blocked = [("Activ", 60, 4, 62, 6), ("nSD.block", 59, 3, 63, 7)]
        result = self.check(tie(0, 0, 1, 10) + nplus(11, 4, 13, 6) + blocked)
        self.assertEqual(result["LU.b"][0], 0)
        self.assertWorst(result["LU.b"][1], 12.0, LU_TOLERANCE)

    def test_tie_in_a_child_cell(self):
        result = self.check(nplus(111, 4, 113, 6), children=[(tie(0, 0, 1, 10), 100, 0)])
        self.assertEqual(result["LU.b"][0], 0)
        self.assertWorst(result["LU.b"][1], 12.0, LU_TOLERANCE)


# ---------------------------------------------------------------- wide-line spacing
def step(space):
    return 0.01 if space < 0.5 else round(space / 20, 2)


def beside(layer, wide, length, gap, run, narrow, start=2.0, below=False):
    if below:
        return [(layer, start, -gap - narrow, start + run, -gap)]
    return [(layer, start, wide + gap, start + run, wide + gap + narrow)]


def pair(case, wide=None, gap=None, run=None):
    _, layer, width, threshold, space, narrow = case
    wide = wide if wide is not None else width + (0.1 if width < 1 else 1.0)
    run = run if run is not None else threshold + 1.0
    length = run + 4.0
    return [(layer, 0, 0, length, wide)] + beside(layer, wide, length, gap, run, narrow)


class SpacingTest(Case):

    def assertOnly(self, result, rule, count):
        for other, (found, _, _) in result.items():
            self.assertEqual(found, count if other == rule else 0, other)

    def test_just_inside_each_rule(self):
        for case in SPACING:
            rule, space = case[0], case[4]
            gap = space - step(space)
            with self.subTest(rule=rule):
                result = self.check(pair(case, gap=gap))
                self.assertOnly(result, rule, 1)
                self.assertWorst(result[rule][1], gap, SPACING_TOLERANCE)

    def test_just_outside_each_rule(self):
        for case in SPACING:
            rule, space = case[0], case[4]
            gap = space + step(space)
            with self.subTest(rule=rule):
                result = self.check(pair(case, gap=gap))
                self.assertOnly(result, rule, 0)
                self.assertWorst(result[rule][1], gap, SPACING_TOLERANCE)

    def test_width_at_threshold(self):
        for case in SPACING:
            rule, width, space = case[0], case[2], case[4]
            gap = space - step(space)
            with self.subTest(rule=rule, wide="exactly"):
                self.assertOnly(self.check(pair(case, wide=width, gap=gap)), rule, 0)
            with self.subTest(rule=rule, wide="above"):
                self.assertOnly(self.check(pair(case, wide=width + 0.01, gap=gap)), rule, 1)

    def test_run_at_threshold(self):
        for case in SPACING:
            rule, threshold, space = case[0], case[3], case[4]
            gap = space - step(space)
            with self.subTest(rule=rule, run="exactly"):
                self.assertOnly(self.check(pair(case, gap=gap, run=threshold)), rule, 0)
            with self.subTest(rule=rule, run="above"):
                self.assertOnly(self.check(pair(case, gap=gap, run=threshold + 0.01)), rule, 1)

    def test_worst_in_both_orders(self):
        line = [("Metal1", 0, 0, 20, 0.5)]
        wider_gap = beside("Metal1", 0.5, 20, 0.20, 4, 0.2, start=2)
        narrower_gap = beside("Metal1", 0.5, 20, 0.15, 4, 0.2, start=10, below=True)
        for order in (wider_gap + narrower_gap, narrower_gap + wider_gap):
            with self.subTest(first=order[0]):
                result = self.check(line + order)
                self.assertOnly(result, "M1.e", 2)
                self.assertWorst(result["M1.e"][1], 0.15, SPACING_TOLERANCE)

    def test_run_counts_only_the_wide_part(self):
        neighbour = [("Metal1", 0, -0.4, 10, -0.2)]
        for wide_length, count in ((0.8, 0), (1.5, 1)):
            with self.subTest(wide_length=wide_length):
                shapes = [("Metal1", 0, 0, wide_length, 0.5), ("Metal1", wide_length, 0, 10, 0.2)]
                self.assertOnly(self.check(shapes + neighbour), "M1.e", count)

    def test_notch_of_one_polygon(self):
        shapes = [("Metal1", 0, 0, 10, 0.5), ("Metal1", 0, 0.7, 10, 0.9), ("Metal1", 9.5, 0, 10, 0.9)]
        result = self.check(shapes)
        self.assertOnly(result, "M1.e", 1)
        self.assertWorst(result["M1.e"][1], 0.2, SPACING_TOLERANCE)

    def test_two_wide_lines_count_once(self):
        result = self.check([("Metal2", 0, 0, 10, 0.5), ("Metal2", 0, 0.7, 10, 1.2)])
        self.assertOnly(result, "M2.e", 1)
        self.assertWorst(result["M2.e"][1], 0.2, SPACING_TOLERANCE)

    def test_touching_pieces_of_a_side_join(self):
        pieces = db.Edges([db.Edge(0, 0, 600, 0), db.Edge(600, 0, 1200, 0), db.Edge(1500, 0, 1700, 0)])
        parts = list(rules.wide_parts(db.Edge(0, 0, 2000, 0), rules.index_lines(pieces)))
        self.assertEqual([(part[0], part[2]) for part in parts], [(0, 1200), (1500, 1700)])

    def test_no_wide_line(self):
        result = self.check([("Metal1", 0, 0, 10, 0.2), ("Metal1", 0, 0.4, 10, 0.6)])
        self.assertEqual(result["M1.e"], (0, None, "no Metal1 line wider than 0.3 um"))


# ---------------------------------------------------------------- bad input
def write_layer_map(path, skip=None):
    names = {"Activ": "Activ.drawing", "pSD": "pSD.drawing", "nSD.block": "nSD.block",
             "NWell": "NWell.drawing"}
    entries = []
    for layer, (number, datatype) in LAYERS.items():
        name = names.get(layer, f"{layer}.drawing")
        if name != skip:
            entries.append(f"  <properties>\n    <name>{name}</name>\n"
                           f"    <source>{number}/{datatype}@1</source>\n  </properties>\n")
    path.write_text("<?xml version='1.0' encoding='UTF-8'?>\n<layer-properties>\n"
                    + "".join(entries) + "</layer-properties>\n")
    return path


class InputTest(Case):

    def assertError(self, code, results, errors, text):
        self.assertEqual(code, 2)
        self.assertEqual(results, {})
        self.assertIn(text, errors)

    def test_missing_file(self):
        self.assertError(*run_rules(self.path / "switch.gds"), "is missing")

    def test_garbled_file(self):
        gds = self.path / "switch.gds"
        gds.write_text("switch layout\n" * 40)
        self.assertError(*run_rules(gds), "is unreadable")

    def test_truncated_file(self):
        gds = draw(self.path / "switch.gds", tie(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        data = gds.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
        self.assertError(*run_rules(gds), "is unreadable")

    def test_empty_file(self):
        gds = self.path / "switch.gds"
        gds.write_bytes(b"")
        code, results, errors = run_rules(gds)
        self.assertEqual(code, 2)
        self.assertEqual(results, {})

    def test_missing_top_cell(self):
        gds = draw(self.path / "switch.gds", tie(0, 0, 1, 10), cell_name="driver")
        self.assertError(*run_rules(gds), "no top cell switch")

    def test_cell_that_is_not_top(self):
        layout = db.Layout()
        parent = layout.create_cell("wrapper")
        child = layout.create_cell("switch")
        child.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(0, 0, 1000, 1000))
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        gds = self.path / "switch.gds"
        layout.write(str(gds))
        self.assertError(*run_rules(gds), "no top cell switch")

    def test_one_missing_among_several(self):
        good = draw(self.path / "driver.gds", tie(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        code, results, errors = run_rules(good, self.path / "switch.gds")
        self.assertEqual(code, 2)
        self.assertEqual(len(results), len(RULES))
        self.assertIn("switch error", errors)

    def test_layer_map_is_read(self):
        gds = draw(self.path / "driver.gds", tie(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        layer_map = write_layer_map(self.path / "map.lyp")
        code, results, errors = run_rules("--layer-map", layer_map, gds)
        self.assertEqual(code, 0)
        self.assertWorst(results[("driver", "LU.b")][1], 12.0, LU_TOLERANCE)

    def test_layer_map_without_an_entry(self):
        gds = draw(self.path / "driver.gds", tie(0, 0, 1, 10))
        layer_map = write_layer_map(self.path / "map.lyp", skip="pSD.drawing")
        self.assertError(*run_rules("--layer-map", layer_map, gds), "pSD.drawing")

    def test_garbled_layer_map(self):
        gds = draw(self.path / "driver.gds", tie(0, 0, 1, 10))
        layer_map = self.path / "map.lyp"
        layer_map.write_text("<layer-properties><properties><name>Activ")
        self.assertError(*run_rules("--layer-map", layer_map, gds), "unreadable")

    def test_missing_layer_map(self):
        gds = draw(self.path / "driver.gds", tie(0, 0, 1, 10))
        self.assertError(*run_rules("--layer-map", self.path / "map.lyp", gds), "is missing")

    def test_no_kit_root(self):
        gds = draw(self.path / "driver.gds", tie(0, 0, 1, 10))
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            self.assertError(*run_rules(gds), "PDK_ROOT")


# ---------------------------------------------------------------- exit status
class ExitTest(Case):

    def status(self, *paths):
        return subprocess.run([sys.executable, str(SCRIPT)] + [str(path) for path in paths],
                              capture_output=True, text=True, timeout=120).returncode

    def test_status(self):
        passing = draw(self.path / "driver.gds", tie(0, 0, 1, 10) + nplus(11, 4, 13, 6))
        failing = draw(self.path / "switch.gds", tie(0, 0, 1, 10) + nplus(11, 4, 31, 6))
        self.assertEqual(self.status(passing), 0)
        self.assertEqual(self.status(failing), 1)
        self.assertEqual(self.status(passing, failing), 1)
        self.assertEqual(self.status(self.path / "comparator.gds"), 2)


# ---------------------------------------------------------------- runner
if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    outcome = unittest.TextTestRunner(verbosity=2).run(suite)
    broken = outcome.failures + outcome.errors + [(test, None) for test in outcome.unexpectedSuccesses]
    failed = len({getattr(test, "test_case", test).id() for test, _ in broken})
    passed = outcome.testsRun - failed - len(outcome.skipped)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or passed == 0 or outcome.skipped else 0)
