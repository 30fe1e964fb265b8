"""The project's own measure of the space beside wide metal, on small layouts drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).parent.parent / "layout" / "wide_space.py"
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, boxes, cell="top"):
    """Writes a GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(path, cell="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), cell], capture_output=True,
                          text=True, timeout=60)


def count(result, rule):
    for line in result.stdout.splitlines():
        if line.startswith(rule + " "):
            return int(line.split(":")[1].split()[0])
    raise AssertionError(f"no line for {rule} in:\n{result.stdout}")


def strap_below_slot(gap):
    """A 0.43 um strap with a 0.3 um leg, gap below a 1 um slot, over a 1.31 um run (Metal3)."""
    top = 21.225 - gap
    return [(METAL3, 2.995, 21.225, 56.695, 22.22),
            (METAL3, 54.875, top - 0.43, 56.185, top),
            (METAL3, 54.87, 17.255, 55.17, top - 0.43)]


def test_strap_too_close_to_wide_slot_is_reported(tmp_path):
    result = measure(draw(tmp_path / "a.gds", strap_below_slot(0.22)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert count(result, "M3.e") == 1
    assert "1 violations" in result.stdout


def test_strap_at_the_space_passes(tmp_path):
    result = measure(draw(tmp_path / "a.gds", strap_below_slot(0.25)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert count(result, "M3.e") == 0


def test_narrow_lines_are_not_held_to_the_wide_space(tmp_path):
    boxes = [(METAL3, 0, 0, 5, 0.3), (METAL3, 0, 0.52, 5, 0.82)]
    result = measure(draw(tmp_path / "a.gds", boxes))
    assert result.returncode == 0, result.stdout


def test_run_of_exactly_one_um_passes_and_a_longer_one_fails(tmp_path):
    wide = (METAL2, 0, 0, 5, 1)
    at_limit = measure(draw(tmp_path / "a.gds", [wide, (METAL2, 1, 1.22, 2, 1.52)]))
    assert at_limit.returncode == 0, at_limit.stdout
    longer = measure(draw(tmp_path / "b.gds", [wide, (METAL2, 1, 1.22, 2.05, 1.52)]))
    assert longer.returncode == 1, longer.stdout
    assert count(longer, "M2.e") == 1


def test_metal1_has_its_own_width_and_space(tmp_path):
    # a 0.35 um line is wide on Metal1 (above 0.3 um) and not on Metal3 (0.39 um)
    boxes = [(METAL1, 0, 0, 3, 0.35), (METAL1, 0, 0.56, 3, 0.76),
             (METAL3, 0, 0, 3, 0.35), (METAL3, 0, 0.56, 3, 0.76)]
    result = measure(draw(tmp_path / "a.gds", boxes))
    assert count(result, "M1.e") == 1
    assert count(result, "M3.e") == 0


def test_space_beside_a_line_past_ten_um(tmp_path):
    boxes = [(METAL2, 0, 0, 12, 12), (METAL2, 0, 12.5, 11, 12.8)]
    result = measure(draw(tmp_path / "a.gds", boxes))
    assert count(result, "M2.f") == 1
    assert count(result, "M2.e") == 0


def test_topmetal2_beside_a_wide_line(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)]
    result = measure(draw(tmp_path / "a.gds", boxes))
    assert count(result, "TM2.bR") == 1


def test_truncated_gds_is_an_error_and_not_a_count(tmp_path):
    whole = draw(tmp_path / "a.gds", strap_below_slot(0.22)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    result = measure(cut)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr
    assert "violations" not in result.stdout


def test_missing_cell_is_an_error(tmp_path):
    result = measure(draw(tmp_path / "a.gds", strap_below_slot(0.25)), cell="oshra_core")
    assert result.returncode == 2
    assert "no cell oshra_core" in result.stderr


def test_cell_without_metal_is_an_error(tmp_path):
    result = measure(draw(tmp_path / "a.gds", [((5, 0), 0, 0, 1, 1)]))
    assert result.returncode == 2
    assert "holds no metal" in result.stderr
