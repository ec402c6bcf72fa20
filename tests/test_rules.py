import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, NWELL, GATPOLY = (1, 0), (14, 0), (31, 0), (5, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)

# the venv's python has no klayout module, so layouts are drawn by $PYTHON_EXE
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[3]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python or not shutil.which(python):
        pytest.fail("PYTHON_EXE is unset or does not name a program")
    return python


def draw(tmp_path, boxes, cell="core"):
    path = tmp_path / f"{cell}.gds"
    shapes = [[*layer, *box] for layer, box in boxes]
    subprocess.run([python_exe(), "-c", DRAW, str(path), cell, json.dumps(shapes)], check=True, timeout=60)
    return path


def run(path, *options):
    result = subprocess.run([python_exe(), str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, figures, result.stderr


def nmos(x, y, width=2.0):
    return [(ACTIV, (x, y, x + width, y + 1.0)), (GATPOLY, (x + 0.8, y - 0.2, x + 1.2, y + 1.2))]


def ptap(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def pair(layer, width, length, gap, neighbour=0.3):
    return [(layer, (0, 20, width, 20 + length)), (layer, (width + gap, 20, width + gap + neighbour, 20 + length))]


def test_clean_layout(tmp_path):
    # an N+ tap in its NWell lies far from every tie and must not count
    boxes = nmos(-2, 0) + ptap(10, 0) + [(NWELL, (60, -1, 65, 4)), (ACTIV, (61, 0, 62, 1))]
    boxes += pair(METAL2, 1.0, 5.0, 0.24, neighbour=1.0)
    code, figures, _ = run(draw(tmp_path, boxes))
    assert code == 0
    assert figures["nplus_areas"] == 1
    assert figures["substrate_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(12.0, abs=0.01)
    assert figures["lu_b_violations"] == 0
    assert figures["wide_lines"] == 2
    assert figures["wide_space_min_um"] == pytest.approx(0.24, abs=0.001)
    assert figures["wide_space_violations"] == 0


def test_tie_too_far(tmp_path):
    boxes = nmos(0, 0, width=1.0) + ptap(25, 0) + nmos(30, 0, width=1.0)
    code, figures, _ = run(draw(tmp_path, boxes))
    assert code == 1
    assert figures["nplus_areas"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lu_b_violations"] == 1


def test_every_part_of_an_area_counts(tmp_path):
    # a long area whose near end touches the 20 um reach still fails at its far end
    boxes = [(ACTIV, (0, 0, 30, 1))] + ptap(-5, 0)
    code, figures, _ = run(draw(tmp_path, boxes))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(34.0, abs=0.01)
    assert figures["lu_b_violations"] == 1


def test_no_tie(tmp_path):
    code, figures, _ = run(draw(tmp_path, nmos(0, 0)))
    assert code == 1
    assert figures["substrate_ties"] == 0
    assert figures["lu_b_worst_um"] == -1
    assert figures["lu_b_violations"] == 1


def test_metal2_narrow_gap(tmp_path):
    code, figures, stderr = run(draw(tmp_path, ptap(0, 0) + pair(METAL2, 1.0, 5.0, 0.2)))
    assert code == 1
    assert figures["wide_lines"] == 1
    assert figures["wide_space_min_um"] == pytest.approx(0.2, abs=0.001)
    assert figures["wide_space_violations"] == 1
    assert "M2.e" in stderr


def test_two_wide_lines_too_close(tmp_path):
    # both lines wide, and the plate rule fails too: one place, counted once
    code, figures, stderr = run(draw(tmp_path, pair(METAL2, 11.0, 11.0, 0.22, neighbour=11.0)))
    assert code == 1
    assert figures["wide_lines"] == 2
    assert figures["wide_space_min_um"] == pytest.approx(0.22, abs=0.001)
    assert figures["wide_space_violations"] == 1
    assert "M2.e" in stderr and "M2.f" in stderr


@pytest.mark.parametrize("layer, gap, violations", [(METAL1, 0.23, 0), (METAL1, 0.21, 1), (METAL2, 0.23, 1)])
def test_metal1_against_metal2(tmp_path, layer, gap, violations):
    code, figures, _ = run(draw(tmp_path, pair(layer, 0.5, 3.0, gap)))
    assert figures["wide_space_min_um"] == pytest.approx(gap, abs=0.001)
    assert figures["wide_space_violations"] == violations
    assert code == (1 if violations else 0)


def test_width_and_run_filters(tmp_path):
    # 0.35 um is wide on Metal1 only, and a run of exactly 1 um is not above 1 um
    boxes = pair(METAL2, 0.35, 5.0, 0.22) + [(METAL1, (0, 0, 1.0, 1.0)), (METAL1, (1.2, 0, 1.5, 1.0))]
    code, figures, _ = run(draw(tmp_path, boxes))
    assert code == 0
    assert figures["wide_lines"] == 1
    assert figures["wide_space_min_um"] == -1
    assert figures["wide_space_violations"] == 0


def test_no_wide_line(tmp_path):
    code, figures, _ = run(draw(tmp_path, ptap(0, 0) + pair(METAL2, 0.3, 5.0, 0.21)))
    assert code == 0
    assert figures["wide_lines"] == 0
    assert figures["wide_space_min_um"] == -1


def test_metal2_wide_plate(tmp_path):
    code, figures, stderr = run(draw(tmp_path, pair(METAL2, 11.0, 11.0, 0.5)))
    assert code == 1
    assert figures["wide_space_min_um"] == pytest.approx(0.5, abs=0.001)
    assert figures["wide_space_violations"] == 1
    assert "M2.f" in stderr


@pytest.mark.parametrize("length, violations", [(60.0, 1), (40.0, 0)])
def test_topmetal2(tmp_path, length, violations):
    code, figures, _ = run(draw(tmp_path, pair(TOPMETAL2, 6.0, length, 4.0, neighbour=2.0)))
    assert figures["wide_lines"] == 1
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_min_um"] == (pytest.approx(4.0, abs=0.001) if violations else -1)
    assert code == violations


def test_missing_file(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures, stderr = run(path)
    assert code != 0 and not figures
    assert "unreadable GDS" in stderr


def test_text_file(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("* not a layout\n")
    code, _, stderr = run(path)
    assert code != 0
    assert "not a GDS" in stderr


def test_no_such_cell(tmp_path):
    code, _, stderr = run(draw(tmp_path, ptap(0, 0)), "--cell", "nothere")
    assert code != 0
    assert "no cell nothere" in stderr


def test_nothing_to_judge(tmp_path):
    code, figures, stderr = run(draw(tmp_path, [(GATPOLY, (0, 0, 1, 1))]))
    assert code != 0 and not figures
    assert "no N+ area outside a well and no metal" in stderr
