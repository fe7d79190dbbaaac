# ---------------------------------------------------------------------------
# test_rules.py  LU.b and wide-line spacing on drawn test layouts
# ---------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# GDS numbers from the ihp-sg13g2 layer map, kept apart from the script
ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
METAL3     = (30, 0)
METAL4     = (50, 0)
METAL5     = (67, 0)
TOPMETAL2  = (134, 0)

TOLERANCE  = 0.02    # um, on a reported worst distance


# ---------------------------------------------------------------------------
# drawing helpers (um)
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, name="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0):
        """Contacted p+ Activ outside NWell."""
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        self.box(PSD, left - 0.2, bottom - 0.2,
                 left + size + 0.2, bottom + size + 0.2)
        middle = size / 2
        self.box(CONT, left + middle - 0.08, bottom + middle - 0.08,
                 left + middle + 0.08, bottom + middle + 0.08)

    def nmos(self, left, bottom):
        """Two-contact NMOS, 2 um of Activ by 1 um, gate across the middle."""
        self.box(ACTIV, left, bottom, left + 2.0, bottom + 1.0)
        self.box(GATPOLY, left + 0.85, bottom - 0.2, left + 1.15, bottom + 1.2)
        for x in (left + 0.30, left + 1.54):
            self.box(CONT, x, bottom + 0.42, x + 0.16, bottom + 0.58)

    def save(self, directory, name="core.gds"):
        path = directory / name
        self.layout.write(str(path))
        return path


def reload(drawing, directory, cell="core"):
    """Round trip through a GDS file, as the rule script sees it."""
    return rules.load(drawing.save(directory), cell)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_nmos_at_15_um_passes(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(14.0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert result.passed, result.detail
    assert result.worst == pytest.approx(15.0, abs=TOLERANCE)


def test_nmos_at_25_um_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(24.0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(25.0, abs=TOLERANCE)
    assert len(result.locations) == 1


def test_long_strip_is_measured_at_its_far_end(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 6.0, 0, 31.0, 0.5)
    drawing.box(CONT, 6.2, 0.17, 6.36, 0.33)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(30.0, abs=TOLERANCE)
    x, y = result.locations[0]
    assert 21.0 < x < 31.0


def test_distance_is_euclidean(tmp_path):
    # The far corner is 15 um from the tie along each axis, which is 21.2 um
    # in a straight line, and the near corner is 19.8 um away
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 15.0, 15.0, 16.0, 16.0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(15 * math.sqrt(2), abs=TOLERANCE)


def test_strip_between_two_ties_is_measured_in_the_middle(tmp_path):
    # The strip abuts both ties and its N+ part runs from 1.2 to 44.8 um,
    # where pSD ends, so only the middle is 21.8 um from either tie
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(45.0, 0)
    drawing.box(ACTIV, 1.0, 0, 45.0, 1.0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(21.8, abs=TOLERANCE)


def test_tie_needs_a_contact(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 30.0, 0, 31.0, 1.0)
    drawing.box(PSD, 29.8, -0.2, 31.2, 1.2)
    drawing.nmos(24.0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(25.0, abs=TOLERANCE)


def test_tie_inside_nwell_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(30.0, 0)
    drawing.box(NWELL, 29.0, -1.0, 32.0, 2.0)
    drawing.nmos(24.0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(25.0, abs=TOLERANCE)


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nmos(14.0, 0)
    drawing.box(NWELL, 39.0, -1.0, 45.0, 2.0)
    drawing.box(ACTIV, 40.0, 0, 44.0, 1.0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert result.passed, result.detail
    assert result.worst == pytest.approx(15.0, abs=TOLERANCE)


def test_only_ties_pass(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert result.passed
    assert "nothing to check" in result.detail


def test_no_activ_fails(tmp_path):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 1.0, 1.0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert "no Activ" in result.detail


def test_shapes_in_placed_cells_are_measured(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    child = drawing.layout.create_cell("nmos_cell")
    index = drawing.layout.layer(*ACTIV)
    child.shapes(index).insert(db.DBox(0, 0, 2.0, 1.0))
    placement = db.DCplxTrans(1.0, 90.0, False, db.DVector(25.0, 0))
    drawing.cell.insert(db.DCellInstArray(child.cell_index(), placement))
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert result.worst == pytest.approx(math.hypot(24.0, 1.0), abs=TOLERANCE)


def test_nplus_without_any_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.nmos(0, 0)
    result = rules.lu_b(*reload(drawing, tmp_path))
    assert not result.passed
    assert "no substrate tie" in result.detail


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------
# Each rule gets a wide line (wider than the limit, below twice it) and a
# partner line of minimum width. The partner sets the parallel run, which is
# either long (above the limit, below twice it) or short (below the limit,
# above half of it).

WIDE_CASES = {
    #  rule      layer       limit   wide   partner  long   short  space
    "M1.e":   (METAL1,     0.30,   0.40,  0.16,    1.5,   0.8,   0.22),
    "M2.e":   (METAL2,     0.39,   0.50,  0.20,    1.5,   0.8,   0.24),
    "M2.f":   (METAL2,    10.0,   12.0,   1.00,   15.0,   8.0,   0.60),
    "M3.e":   (METAL3,     0.39,   0.50,  0.20,    1.5,   0.8,   0.24),
    "M3.f":   (METAL3,    10.0,   12.0,   1.00,   15.0,   8.0,   0.60),
    "M4.e":   (METAL4,     0.39,   0.50,  0.20,    1.5,   0.8,   0.24),
    "M4.f":   (METAL4,    10.0,   12.0,   1.00,   15.0,   8.0,   0.60),
    "M5.e":   (METAL5,     0.39,   0.50,  0.20,    1.5,   0.8,   0.24),
    "M5.f":   (METAL5,    10.0,   12.0,   1.00,   15.0,   8.0,   0.60),
    "TM2.bR": (TOPMETAL2,  5.0,    6.0,   2.00,   60.0,  40.0,   5.00),
}

MARGIN = 0.01    # um, either side of the space limit


def rule_named(name):
    return next(rule for rule in rules.WIDE_RULES if rule.name == name)


def line_pair(directory, layer, width, partner, run, space, length):
    """A line beside a shorter partner, both centred at half the length."""
    drawing = Drawing()
    drawing.box(layer, 0, -1.0, width, length + 1.0)
    left = width + space
    drawing.box(layer, left, (length - run) / 2,
                left + partner, (length + run) / 2)
    return reload(drawing, directory)


def wide_result(directory, name, width=None, run=None, space=None):
    layer, limit, wide, partner, long, short, minimum = WIDE_CASES[name]
    layout, cell = line_pair(directory, layer,
                             wide if width is None else width, partner,
                             long if run is None else run,
                             minimum - MARGIN if space is None else space,
                             long)
    return rules.wide_spacing(layout, cell, rule_named(name))


@pytest.mark.parametrize("name", WIDE_CASES)
def test_wide_line_just_under_space_fails(tmp_path, name):
    layer, limit, wide, partner, long, short, minimum = WIDE_CASES[name]
    result = wide_result(tmp_path, name)
    assert not result.passed
    assert len(result.locations) == 1
    x, y = result.locations[0]
    assert x == pytest.approx(wide + (minimum - MARGIN) / 2, abs=0.01)
    assert y == pytest.approx(long / 2, abs=0.01)


@pytest.mark.parametrize("name", WIDE_CASES)
def test_wide_line_just_over_space_passes(tmp_path, name):
    layer, limit, wide, partner, long, short, minimum = WIDE_CASES[name]
    result = wide_result(tmp_path, name, space=minimum + MARGIN)
    assert result.passed, result.detail


@pytest.mark.parametrize("name", WIDE_CASES)
def test_line_at_width_limit_passes_at_small_space(tmp_path, name):
    layer, limit, wide, partner, long, short, minimum = WIDE_CASES[name]
    result = wide_result(tmp_path, name, width=limit)
    assert result.passed, result.detail


@pytest.mark.parametrize("name", WIDE_CASES)
def test_short_run_passes_at_small_space(tmp_path, name):
    layer, limit, wide, partner, long, short, minimum = WIDE_CASES[name]
    result = wide_result(tmp_path, name, run=short)
    assert result.passed, result.detail


def test_metal2_shapes_do_not_trip_metal3(tmp_path):
    layout, cell = line_pair(tmp_path, METAL2, 0.5, 0.2, 1.5, 0.2, 1.5)
    assert not rules.wide_spacing(layout, cell, rule_named("M2.e")).passed
    result = rules.wide_spacing(layout, cell, rule_named("M3.e"))
    assert result.passed
    assert "nothing to check" in result.detail


def test_no_metal_at_all_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    layout, cell = reload(drawing, tmp_path)
    for rule in rules.WIDE_RULES:
        assert not rules.wide_spacing(layout, cell, rule).passed


def test_every_rule_has_cases():
    assert {rule.name for rule in rules.WIDE_RULES} == set(WIDE_CASES)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def clean_core(name="core"):
    drawing = Drawing(name)
    drawing.tie(0, 0)
    drawing.nmos(14.0, 0)
    drawing.box(METAL1, 0, 0, 0.5, 1.5)
    drawing.box(METAL1, 0.73, -1.0, 0.89, 2.5)
    return drawing


def test_clean_layout_passes(tmp_path):
    completed = run_script(clean_core().save(tmp_path))
    assert completed.returncode == 0, completed.stdout + completed.stderr
    lines = completed.stdout.splitlines()
    assert lines[-1] == "RULES PASS"
    assert lines[0].split() == ["LU.b", "pass", "worst", "15.00", "um", "of",
                                "20", "um"]
    assert len(lines) == 1 + len(rules.WIDE_RULES) + 1


def test_one_violation_fails(tmp_path):
    drawing = clean_core()
    drawing.nmos(24.0, 5.0)
    completed = run_script(drawing.save(tmp_path))
    assert completed.returncode == 1
    lines = completed.stdout.splitlines()
    assert lines[-1] == "RULES FAIL"
    assert lines[0].split()[:2] == ["LU.b", "fail"]


def test_other_top_cell_by_option(tmp_path):
    path = clean_core("other").save(tmp_path)
    completed = run_script(path, "--cell", "other")
    assert completed.returncode == 0, completed.stdout + completed.stderr


def test_missing_file_fails(tmp_path):
    completed = run_script(tmp_path / "absent.gds")
    assert completed.returncode != 0
    assert "no such file" in completed.stderr
    assert "RULES PASS" not in completed.stdout


@pytest.mark.parametrize("cut", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, cut):
    path = clean_core().save(tmp_path)
    data = path.read_bytes()
    if cut == "text":
        path.write_text("core.gds\n" * 20)
    else:
        path.write_bytes(data[:len(data) // 2])
    completed = run_script(path)
    assert completed.returncode != 0
    assert "GDS" in completed.stderr
    assert "RULES PASS" not in completed.stdout
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_missing_top_cell_fails(tmp_path):
    completed = run_script(clean_core("other").save(tmp_path))
    assert completed.returncode != 0
    assert "no cell named core" in completed.stderr
    assert "RULES PASS" not in completed.stdout


def test_empty_core_fails(tmp_path):
    completed = run_script(Drawing().save(tmp_path))
    assert completed.returncode == 1
    assert completed.stdout.splitlines()[-1] == "RULES FAIL"
