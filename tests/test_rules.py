import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules
from layout.rules import ACTIV, CONT, METALS, NSD_BLOCK, NWELL, PSD, LayoutError, latchup, load, wide_spacing

ROOT = Path(__file__).resolve().parent.parent
RULES = {rule.name: rule for rule in rules.WIDE_RULES}


def nm(microns):
    return round(microns * 1000)


class Drawing:
    def __init__(self, name="bgr_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def save(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "layout.rules", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


# BUILDERS

def tie(drawing, left, bottom, right=None, top=None, contacted=True):
    right = left + 2 if right is None else right
    top = bottom + 2 if top is None else top
    drawing.box(ACTIV, left, bottom, right, top)
    drawing.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    if contacted:
        x, y = (left + right) / 2, (bottom + top) / 2
        drawing.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def nplus(drawing, left, bottom, right, top):
    drawing.box(ACTIV, left, bottom, right, top)


def npn_like(drawing, x, y):
    # The kit's npn13G2 cell in outline, an uncontacted Activ and pSD ring around a contacted N+ collector strip
    drawing.box(ACTIV, x - 3.15, y - 3.13, x + 3.15, y - 2.63)
    drawing.box(ACTIV, x - 3.15, y + 3.08, x + 3.15, y + 3.58)
    drawing.box(ACTIV, x - 3.15, y - 3.13, x - 2.65, y + 3.58)
    drawing.box(ACTIV, x + 2.65, y - 3.13, x + 3.15, y + 3.58)
    drawing.box(PSD, x - 3.35, y - 3.33, x + 3.35, y - 2.43)
    drawing.box(PSD, x - 3.35, y + 2.88, x + 3.35, y + 3.78)
    drawing.box(PSD, x - 3.35, y - 3.33, x - 2.45, y + 3.78)
    drawing.box(PSD, x + 2.45, y - 3.33, x + 3.35, y + 3.78)
    drawing.box(ACTIV, x - 0.925, y + 0.98, x + 0.925, y + 1.28)
    drawing.box(CONT, x - 0.825, y + 1.05, x + 0.825, y + 1.21)


def beside(drawing, metal, width, gap, run, length=None, neighbour=0.2):
    # A wide line from x = 0 and a narrow one above it that overlaps its right end by run
    layer = METALS[metal]
    length = length or run + 4
    drawing.box(layer, 0, 0, length, width)
    drawing.box(layer, length - run, width + gap, length + 3, width + gap + neighbour)


def passing(drawing):
    tie(drawing, 0, 0)
    nplus(drawing, 10, 0, 12, 2)
    for number, metal in enumerate(METALS):
        layer = METALS[metal]
        y = 10 + 20 * number
        drawing.box(layer, 0, y, 6, y + 2)
        drawing.box(layer, 0, y + 2.6, 6, y + 4.6)


# LU.B

# Near, far, exactly at the 20 um limit and 5 nm past it
@pytest.mark.parametrize("left, right, violations, worst", [
    (10, 12, 0, "10.000"),
    (30, 32, 1, "30.000"),
    (10, 22, 0, "20.000"),
    (10, 22.005, 1, "20.005"),
])
def test_lu_distance_from_tie(left, right, violations, worst):
    drawing = Drawing()
    tie(drawing, 0, 0)
    nplus(drawing, left, 0, right, 2)
    result = latchup(drawing.top)
    assert result.violations == violations
    assert result.failed == bool(violations)
    assert f"worst {worst} um" in result.reading


def test_lu_distance_is_euclidean():
    inside = Drawing()
    tie(inside, 0, 0)
    nplus(inside, 12.5, 16.5, 13.99, 17.99)  # far corner 19.986 um from the tie's corner
    assert not latchup(inside.top).failed

    outside = Drawing()
    tie(outside, 0, 0)
    nplus(outside, 12.5, 16.5, 14.02, 18.02)  # 20.03 um, inside an octagon of 20 um
    assert latchup(outside.top).violations == 1


def test_lu_every_part_must_be_in_reach():
    drawing = Drawing()
    tie(drawing, 0, 0)
    nplus(drawing, 10, 0, 40, 2)  # touches the reach but runs past it
    result = latchup(drawing.top)
    assert result.violations == 1
    assert "worst 38.000 um" in result.reading


def test_lu_uncontacted_ring_is_no_tie():
    drawing = Drawing()
    npn_like(drawing, 0, 0)
    result = latchup(drawing.top)
    assert result.failed
    assert "no contacted substrate tie" in result.reading


def test_lu_npn_collector_is_checked():
    near = Drawing()
    npn_like(near, 0, 0)
    tie(near, 10, 0)
    assert not latchup(near.top).failed

    far = Drawing()
    npn_like(far, 0, 0)
    tie(far, 30, 0)
    assert latchup(far.top).violations == 1


def test_lu_tie_in_nwell_does_not_count():
    drawing = Drawing()
    tie(drawing, 0, 0)
    drawing.box(NWELL, -1, -1, 3, 3)
    nplus(drawing, 10, 0, 12, 2)
    result = latchup(drawing.top)
    assert result.failed
    assert "no contacted substrate tie" in result.reading


def test_lu_ignores_nwell_and_nsd_block():
    drawing = Drawing()
    tie(drawing, 0, 0)
    nplus(drawing, 10, 0, 12, 2)
    nplus(drawing, 60, 0, 62, 2)
    drawing.box(NWELL, 59, -1, 63, 3)
    nplus(drawing, 80, 0, 82, 2)
    drawing.box(NSD_BLOCK, 79.5, -0.5, 82.5, 2.5)
    assert not latchup(drawing.top).failed


def test_lu_inside_tie_ring_fails():
    drawing = Drawing()
    tie(drawing, 0, 0, 100, 2)
    tie(drawing, 0, 98, 100, 100, contacted=False)
    tie(drawing, 0, 0, 2, 100, contacted=False)
    tie(drawing, 98, 0, 100, 100, contacted=False)
    nplus(drawing, 49, 49, 51, 51)
    result = latchup(drawing.top)
    assert result.violations == 1
    assert "worst 48.0" in result.reading


def test_lu_without_n_plus_cannot_run():
    drawing = Drawing()
    tie(drawing, 0, 0)
    result = latchup(drawing.top)
    assert result.failed and not result.ran


def test_lu_without_activ_cannot_run():
    drawing = Drawing()
    drawing.box(METALS["Metal1"], 0, 0, 5, 5)
    result = latchup(drawing.top)
    assert result.failed and not result.ran


# WIDE-METAL SPACING

def test_metal1_at_limit_passes():
    drawing = Drawing()
    beside(drawing, "Metal1", 0.5, 0.22, 2)
    result = wide_spacing(drawing.top, RULES["M1.e"])
    assert not result.failed
    assert "worst 0.220 um" in result.reading


def test_metal1_just_past_limit_fails():
    drawing = Drawing()
    beside(drawing, "Metal1", 0.5, 0.215, 2)
    result = wide_spacing(drawing.top, RULES["M1.e"])
    assert result.violations == 1
    assert "worst 0.215 um" in result.reading


@pytest.mark.parametrize("width, violations", [(0.3, 0), (0.305, 1)])
def test_metal1_wide_means_wider(width, violations):
    drawing = Drawing()
    beside(drawing, "Metal1", width, 0.2, 2)
    assert wide_spacing(drawing.top, RULES["M1.e"]).violations == violations


@pytest.mark.parametrize("run, violations", [(0.995, 0), (1.0, 0), (1.005, 1)])
def test_metal2_run_around_one_micron(run, violations):
    drawing = Drawing()
    beside(drawing, "Metal2", 0.5, 0.22, run)
    assert wide_spacing(drawing.top, RULES["M2.e"]).violations == violations


@pytest.mark.parametrize("metal, name", [("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
@pytest.mark.parametrize("gap, violations", [(0.24, 0), (0.235, 1)])
def test_upper_metals(metal, name, gap, violations):
    drawing = Drawing()
    beside(drawing, metal, 0.4, gap, 2)
    assert wide_spacing(drawing.top, RULES[name]).violations == violations


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.395, 1)])
def test_upper_metal_wide_means_wider(width, violations):
    drawing = Drawing()
    beside(drawing, "Metal4", width, 0.22, 2)
    assert wide_spacing(drawing.top, RULES["M4.e"]).violations == violations


@pytest.mark.parametrize("metal, name", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("gap, violations", [(0.6, 0), (0.595, 1)])
def test_ten_micron_lines(metal, name, gap, violations):
    drawing = Drawing()
    beside(drawing, metal, 10.01, gap, 12, length=30)
    result = wide_spacing(drawing.top, RULES[name])
    assert result.violations == violations
    assert f"worst {gap:.3f} um" in result.reading


@pytest.mark.parametrize("width, run, violations", [(10.0, 12, 0), (10.01, 10.0, 0), (10.01, 10.005, 1)])
def test_ten_micron_width_and_run(width, run, violations):
    drawing = Drawing()
    beside(drawing, "Metal3", width, 0.5, run, length=30)
    assert wide_spacing(drawing.top, RULES["M3.f"]).violations == violations
    assert wide_spacing(drawing.top, RULES["M3.e"]).violations == 0


@pytest.mark.parametrize("width, gap, run, violations", [
    (6, 5.0, 60, 0),
    (6, 4.995, 60, 1),
    (5, 3.0, 60, 0),
    (6, 3.0, 50, 0),
    (6, 3.0, 50.005, 1),
])
def test_topmetal2(width, gap, run, violations):
    drawing = Drawing()
    beside(drawing, "TopMetal2", width, gap, run, length=80, neighbour=2)
    assert wide_spacing(drawing.top, RULES["TM2.bR"]).violations == violations


@pytest.mark.parametrize("metal, name", [("Metal1", "M1.e"), ("Metal2", "M2.e")])
def test_two_wide_lines_count_once(metal, name):
    drawing = Drawing()
    drawing.box(METALS[metal], 0, 0, 5, 1)
    drawing.box(METALS[metal], 0, 1.215, 5, 2.215)
    assert wide_spacing(drawing.top, RULES[name]).violations == 1


def test_absent_metal_is_reported():
    drawing = Drawing()
    beside(drawing, "Metal1", 0.5, 0.3, 2)
    result = wide_spacing(drawing.top, RULES["M5.e"])
    assert not result.failed and not result.ran
    assert "no Metal5 shapes" in result.line()


def test_without_any_metal_cannot_run():
    drawing = Drawing()
    tie(drawing, 0, 0)
    nplus(drawing, 10, 0, 12, 2)
    results = rules.check(drawing.top)
    assert any(result.failed for result in results)
    assert not latchup(drawing.top).failed


# COMMAND LINE

def test_passing_layout(tmp_path):
    drawing = Drawing()
    passing(drawing)
    done = run(drawing.save(tmp_path), "--cell", "bgr_core")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1 + len(rules.WIDE_RULES)
    assert all(line.endswith(", 0 violations") for line in lines)


def test_failing_layout(tmp_path):
    drawing = Drawing()
    passing(drawing)
    nplus(drawing, 40, 0, 42, 2)
    done = run(drawing.save(tmp_path))
    assert done.returncode == 1
    assert "1 violations" in done.stdout.splitlines()[0]


def test_metal_failure_fails_the_run(tmp_path):
    drawing = Drawing()
    passing(drawing)
    beside(drawing, "Metal4", 0.5, 0.23, 2)
    done = run(drawing.save(tmp_path))
    assert done.returncode == 1
    assert any(line.startswith("M4.e") and "1 violations" in line for line in done.stdout.splitlines())


def test_script_path(tmp_path):
    drawing = Drawing()
    passing(drawing)
    done = subprocess.run([sys.executable, "layout/rules.py", drawing.save(tmp_path), "--cell", "bgr_core"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    done = run(path)
    assert done.returncode != 0
    assert "empty file" in done.stderr


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    done = run(path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_file_without_cells(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    done = run(path)
    assert done.returncode != 0
    assert "no top cell" in done.stderr


def test_missing_cell(tmp_path):
    drawing = Drawing("other")
    passing(drawing)
    done = run(drawing.save(tmp_path), "--cell", "bgr_core")
    assert done.returncode != 0
    assert "no cell bgr_core" in done.stderr


def test_several_top_cells(tmp_path):
    drawing = Drawing()
    passing(drawing)
    drawing.layout.create_cell("stray")
    with pytest.raises(LayoutError, match="several top cells"):
        load(drawing.save(tmp_path))


def test_layout_without_rule_layers(tmp_path):
    drawing = Drawing()
    drawing.box((5, 0), 0, 0, 1, 1)
    done = run(drawing.save(tmp_path))
    assert done.returncode == 1
    assert "not run" in done.stdout
