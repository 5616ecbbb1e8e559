# Layout rule check tests

import gdstk
import pytest

from midlos import layout_rules

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    """Write one top cell of rectangles ((layer, datatype), x0, y0, x1, y1)."""
    library = gdstk.Library()
    cell = library.new_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def tie(x, y):
    """A 1 um substrate tie with one contact, lower left at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 2, y + 1)]


def wide_pair(layer, width, length, space, y=0.0):
    """A wide line and a narrow neighbour above it."""
    return [(layer, 0, y, length, y + width), (layer, 0, y + width + space, length, y + width + space + 0.2)]


def judged(tmp_path, shapes, name="case.gds"):
    return layout_rules.check(draw(tmp_path / name, shapes))


def test_clean_case_passes(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0) + wide_pair(METAL1, 0.5, 3, 0.25) + wide_pair(METAL2, 0.5, 3, 0.3, y=10)
    shapes += [(NWELL, 30, 0, 40, 5), (ACTIV, 32, 1, 34, 2)]
    violations, figures = judged(tmp_path, shapes)
    assert violations == []
    assert figures["lu_worst_um"] == pytest.approx(6.0, abs=0.01)
    assert layout_rules.main([str(tmp_path / "case.gds")]) == 0


def test_tie_distance_known_answer(tmp_path):
    violations, _ = judged(tmp_path, tie(27, 0) + nplus(0, 0))
    assert [violation.rule for violation in violations] == ["LU.b"]
    assert violations[0].value == pytest.approx(27.0, abs=0.05)
    assert 0 < violations[0].x < 7


def test_area_in_a_well_needs_no_tie(tmp_path):
    violations, _ = judged(tmp_path, tie(60, 0) + [(NWELL, -1, -1, 4, 3)] + nplus(0, 0))
    assert violations == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(ACTIV, 4, 0, 5, 1), (PSD, 3.97, -0.03, 5.03, 1.03)] + nplus(0, 0)
    violations, _ = judged(tmp_path, shapes)
    assert [violation.rule for violation in violations] == ["LU.b"]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_tie_distance_in_both_orders(tmp_path, order, capsys):
    near, far = nplus(-25, 10), nplus(-30, -10)
    shapes = tie(0, 0) + (near + far if order == "near first" else far + near)
    assert layout_rules.main([str(draw(tmp_path / "two.gds", shapes))]) == 1
    printed = capsys.readouterr().out
    worst = float(printed.split("worst LU.b = ")[1].split()[0])
    assert worst == pytest.approx(31.6, abs=0.1)


def test_metal1_space_known_answer(tmp_path):
    violations, _ = judged(tmp_path, wide_pair(METAL1, 0.5, 3, 0.2))
    assert [violation.rule for violation in violations] == ["Metal1 wide space"]
    assert violations[0].value == pytest.approx(0.2, abs=0.002)
    assert violations[0].limit == pytest.approx(0.22)


def test_metal1_narrow_or_short_passes(tmp_path):
    shapes = wide_pair(METAL1, 0.3, 3, 0.2) + wide_pair(METAL1, 0.5, 0.9, 0.2, y=10)
    violations, _ = judged(tmp_path, shapes)
    assert violations == []


def test_metal2_to_5_space(tmp_path):
    violations, _ = judged(tmp_path, wide_pair(METAL3, 0.5, 3, 0.22))
    assert [violation.rule for violation in violations] == ["Metal3 wide space"]
    assert violations[0].value == pytest.approx(0.22, abs=0.002)
    assert violations[0].limit == pytest.approx(0.24)
    assert judged(tmp_path, wide_pair(METAL3, 0.39, 3, 0.22), "narrow.gds")[0] == []


def test_ten_micron_space(tmp_path):
    violations, _ = judged(tmp_path, wide_pair(METAL2, 12, 12, 0.5))
    assert [violation.limit for violation in violations] == [pytest.approx(0.6)]
    assert violations[0].value == pytest.approx(0.5, abs=0.002)
    assert judged(tmp_path, wide_pair(METAL2, 12, 9, 0.5), "short.gds")[0] == []


def test_topmetal2_space(tmp_path):
    violations, _ = judged(tmp_path, wide_pair(TOPMETAL2, 6, 60, 4))
    assert [violation.rule for violation in violations] == ["TopMetal2 wide space"]
    assert violations[0].value == pytest.approx(4, abs=0.01)
    assert judged(tmp_path, wide_pair(TOPMETAL2, 6, 40, 4), "short.gds")[0] == []


@pytest.mark.parametrize("order", ["tight first", "loose first"])
def test_worst_space_in_both_orders(tmp_path, order, capsys):
    tight, loose = wide_pair(METAL1, 0.5, 3, 0.15), wide_pair(METAL1, 0.5, 3, 0.2, y=10)
    shapes = tight + loose if order == "tight first" else loose + tight
    assert layout_rules.main([str(draw(tmp_path / "two.gds", shapes))]) == 1
    printed = capsys.readouterr().out
    assert float(printed.split("worst Metal1 wide space = ")[1].split()[0]) == pytest.approx(0.15, abs=0.002)
    assert " at (" in printed


def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream of records" * 10)
    assert layout_rules.main([str(garbled)]) == 2
