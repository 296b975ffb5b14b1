"""Own rule scripts on layouts of known answer"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write_layout(path, shapes):
    """A one-cell GDS of (layer, (left, bottom, right, top)) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rule(script, path):
    return subprocess.run([sys.executable, str(TOOLS / script), str(path)], capture_output=True, text=True)


def count(result):
    """The final violation count that a rule script prints."""
    last = result.stdout.strip().splitlines()[-1]
    assert last.endswith(" violations"), result.stdout
    return int(last.split()[-2])


def tie(x, y):
    """A p+ substrate tap of 1 um with one contact."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y, width=2.0):
    return [(ACTIV, (x, y, x + width, y + 2))]


# LU.b: a tie at x = 0 to 1 um reaches to x = 21 um
def test_latchup_met(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0) + nplus(12, 0, 8.0)
    shapes += nplus(40, 0) + [(NWELL, (38, -2, 44, 4))]
    result = run_rule("rule_latchup.py", write_layout(tmp_path / "met.gds", shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert count(result) == 0


def test_latchup_broken(tmp_path):
    # one area wholly out of reach, one only in part, one unused tie without a contact
    shapes = tie(0, 0) + nplus(25, 0) + nplus(15, 10, 10.0)
    shapes += [(ACTIV, (60, 0, 61, 1)), (PSD, (59.8, -0.2, 61.2, 1.2))]
    result = run_rule("rule_latchup.py", write_layout(tmp_path / "broken.gds", shapes))
    assert result.returncode == 1
    assert count(result) == 2
    assert "1 substrate ties" in result.stdout


def test_latchup_tie_in_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0)
    result = run_rule("rule_latchup.py", write_layout(tmp_path / "well.gds", shapes))
    assert result.returncode == 1
    assert count(result) == 1


# wide-line spacing
def test_wide_spacing_met(tmp_path):
    shapes = [
        # Metal1: 0.22 um beside a 0.5 um line over 5 um
        (METAL1, (0, 0, 0.5, 5)), (METAL1, (0.72, 0, 0.92, 5)),
        # Metal1: two lines of 0.3 um, not wide, at 0.2 um
        (METAL1, (3, 0, 3.3, 5)), (METAL1, (3.5, 0, 3.8, 5)),
        # Metal1: 0.2 um beside a wide line, over a run of only 0.8 um
        (METAL1, (6, 0, 6.5, 5)), (METAL1, (6.7, 0, 6.9, 0.8)),
        # Metal2: 0.6 um beside a 12 um line over 12 um
        (METAL2, (0, 10, 12, 22)), (METAL2, (12.6, 10, 13, 22)),
        # TopMetal2: 5 um beside a 6 um line over 60 um
        (TOPMETAL2, (0, 30, 6, 90)), (TOPMETAL2, (11, 30, 13, 90)),
    ]
    result = run_rule("rule_wide_spacing.py", write_layout(tmp_path / "met.gds", shapes))
    assert result.returncode == 0, result.stdout + result.stderr
    assert count(result) == 0


def test_wide_spacing_broken(tmp_path):
    shapes = [
        # Metal1: 0.2 um beside a 0.35 um line over 2 um
        (METAL1, (0, 0, 0.35, 2)), (METAL1, (0.55, 0, 0.75, 2)),
        # Metal3: 0.23 um beside a 0.5 um line over 3 um
        (METAL3, (0, 5, 0.5, 8)), (METAL3, (0.73, 5, 0.93, 8)),
        # Metal2: 0.5 um beside a 12 um line over 12 um
        (METAL2, (0, 10, 12, 22)), (METAL2, (12.5, 10, 13, 22)),
        # TopMetal2: 4 um beside a 6 um line over 60 um
        (TOPMETAL2, (0, 30, 6, 90)), (TOPMETAL2, (10, 30, 12, 90)),
    ]
    result = run_rule("rule_wide_spacing.py", write_layout(tmp_path / "broken.gds", shapes))
    assert result.returncode == 1
    assert count(result) == 4


@pytest.mark.parametrize("script", ["rule_latchup.py", "rule_wide_spacing.py"])
def test_missing_layout_fails(tmp_path, script):
    result = run_rule(script, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout" in result.stderr


@pytest.mark.parametrize("script", ["rule_latchup.py", "rule_wide_spacing.py"])
def test_garbled_layout_fails(tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    result = run_rule(script, path)
    assert result.returncode == 2
    assert "error:" in result.stderr
