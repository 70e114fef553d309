import gdstk
import pytest

from kusxo import rules
from kusxo.rules import RulesError

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2, IND = (134, 0), (27, 0)

# A tie at the origin and N+ next to it
TIE = [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1)]
NEAR_NPLUS = [(ACTIV, 2, 0, 3, 1)]
BASE = TIE + NEAR_NPLUS


def draw(folder, shapes, name="kusxo_core"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / "case.gds"
    library.write_gds(path)
    return path


def tie_distance(folder, shapes):
    distance, _, _ = rules.measure(draw(folder, shapes + [(METAL1, 0, 0, 1, 1)]))
    return distance


def violations(folder, shapes):
    _, count, _ = rules.measure(draw(folder, BASE + shapes))
    return count


def pair(layer, first, gap, second, run, shift=0.0):
    """Two upright lines with their widths and the gap between, the second raised by shift."""
    x = 10 + first + gap
    return [(layer, 10, 10, 10 + first, 10 + run), (layer, x, 10 + shift, x + second, 10 + shift + run)]


# LU.b

@pytest.mark.parametrize("far", [19.9, 20.1])
def test_far_edge_of_nplus_sets_the_distance(tmp_path, far):
    assert tie_distance(tmp_path, TIE + [(ACTIV, 15, 0, 1 + far, 1)]) == pytest.approx(far, abs=0.003)


def test_distance_is_euclidean(tmp_path):
    # Far corner at (12, 16) um from the tie's corner
    assert tie_distance(tmp_path, TIE + [(ACTIV, 10, 10, 13, 17)]) == pytest.approx(20.0, abs=0.003)


@pytest.mark.parametrize("left, right", [(5, 19.9), (19.9, 5)])
def test_worst_nplus_counts_in_either_order(tmp_path, left, right):
    shapes = TIE + [(ACTIV, -left, 0, 1 - left, 1), (ACTIV, right, 0, 1 + right, 1)]
    assert tie_distance(tmp_path, shapes) == pytest.approx(19.9, abs=0.003)


@pytest.mark.parametrize("offset", [-30, 30])
def test_nearest_tie_counts_in_either_order(tmp_path, offset):
    shapes = TIE + [(ACTIV, offset, 0, offset + 1, 1), (PSD, offset, 0, offset + 1, 1)]
    shapes.append((ACTIV, offset + 4, 0, offset + 5, 1) if offset > 0 else (ACTIV, offset - 4, 0, offset - 3, 1))
    assert tie_distance(tmp_path, shapes) == pytest.approx(4.0, abs=0.003)


def test_nplus_in_a_well_or_blocked_is_left_out(tmp_path):
    shapes = BASE + [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2), (ACTIV, 0, 40, 1, 41), (NSD_BLOCK, 0, 40, 1, 41)]
    assert tie_distance(tmp_path, shapes) == pytest.approx(2.0, abs=0.003)


def test_partly_covered_nplus_counts_the_rest(tmp_path):
    shapes = TIE + [(ACTIV, 5, 0, 30, 1), (NWELL, 24, -1, 40, 2)]
    assert tie_distance(tmp_path, shapes) == pytest.approx(23.0, abs=0.003)


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_tie_in_a_well_is_no_tie(tmp_path, well):
    shapes = BASE + [(well, -1, -1, 2, 2)]
    with pytest.raises(RulesError, match="no substrate tie"):
        tie_distance(tmp_path, shapes)


def test_no_nplus_fails(tmp_path):
    with pytest.raises(RulesError, match="no N\\+"):
        tie_distance(tmp_path, TIE)


# Wide-metal spacing

@pytest.mark.parametrize("layer, wide, limit", [
    (METAL1, 0.31, 0.22), (METAL2, 0.4, 0.24), (METAL3, 0.4, 0.24), (METAL4, 0.4, 0.24), (METAL5, 0.4, 0.24),
])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_line_space(tmp_path, layer, wide, limit, wide_left):
    for gap, expected in [(limit - 0.01, 1), (limit + 0.01, 0)]:
        widths = (wide, 0.2) if wide_left else (0.2, wide)
        assert violations(tmp_path, pair(layer, widths[0], gap, widths[1], 1.1)) == expected, gap


@pytest.mark.parametrize("layer, threshold", [(METAL1, 0.3), (METAL2, 0.39)])
def test_line_at_the_width_threshold_is_not_wide(tmp_path, layer, threshold):
    assert violations(tmp_path, pair(layer, threshold, 0.21, 0.2, 5)) == 0
    assert violations(tmp_path, pair(layer, threshold + 0.01, 0.21, 0.2, 5)) == 1


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_run_must_pass_one_micron(tmp_path, run, expected):
    assert violations(tmp_path, pair(METAL1, 0.5, 0.21, 0.2, run)) == expected
    assert violations(tmp_path, pair(METAL1, 0.5, 0.21, 0.2, 5, shift=5 - run)) == expected
    assert violations(tmp_path, pair(METAL1, 0.2, 0.21, 0.5, 5, shift=run - 5)) == expected


@pytest.mark.parametrize("length, expected", [(0.8, 0), (1.2, 1)])
def test_run_counts_only_the_wide_part(tmp_path, length, expected):
    # A 0.2 um line widened to 0.4 um over part of its length
    shapes = [(METAL1, 10, 10, 10.2, 15), (METAL1, 9.8, 12, 10.2, 12 + length), (METAL1, 10.41, 10, 10.61, 15)]
    assert violations(tmp_path, shapes) == expected


def test_narrow_lines_are_not_checked(tmp_path):
    assert violations(tmp_path, pair(METAL1, 0.2, 0.19, 0.2, 20)) == 0


def test_two_wide_lines_give_one_violation(tmp_path):
    assert violations(tmp_path, pair(METAL2, 1, 0.2, 1, 5)) == 1


def test_layers_do_not_mix(tmp_path):
    shapes = [(METAL1, 10, 10, 11, 15), (METAL2, 11.1, 10, 11.3, 15)]
    assert violations(tmp_path, shapes) == 0


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_notch_in_one_shape(tmp_path, gap, expected):
    shapes = [(METAL1, 10, 10, 10.5, 13), (METAL1, 10.5 + gap, 10, 11 + gap, 13), (METAL1, 10, 9, 11 + gap, 10)]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("layer", [METAL1, METAL2, METAL5])
@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_very_wide_lines(tmp_path, layer, gap, expected):
    assert violations(tmp_path, pair(layer, 10.1, gap, 10.1, 10.1)) == expected


@pytest.mark.parametrize("width, run, expected", [(10.0, 10.1, 0), (10.1, 10.0, 0), (10.1, 10.1, 1)])
def test_very_wide_rule_needs_width_and_run(tmp_path, width, run, expected):
    assert violations(tmp_path, pair(METAL1, width, 0.59, width, 20, shift=20 - run)) == expected


def test_very_wide_lines_closer_break_both_rules(tmp_path):
    assert violations(tmp_path, pair(METAL1, 10.1, 0.21, 10.1, 10.1)) == 2


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("gap, run, expected", [(4.9, 51, 1), (5.1, 51, 0), (4.9, 50, 0)])
def test_topmetal2(tmp_path, wide_left, gap, run, expected):
    widths = (5.1, 2) if wide_left else (2, 5.1)
    assert violations(tmp_path, pair(TOPMETAL2, widths[0], gap, widths[1], run)) == expected


def test_topmetal2_under_ind_is_not_wide(tmp_path):
    shapes = pair(TOPMETAL2, 5.1, 4.9, 2, 51) + [(IND, 0, 0, 16, 70)]
    assert violations(tmp_path, shapes) == 0


# Command

def test_command_prints_figures(tmp_path, cli):
    shapes = TIE + [(ACTIV, 15, 0, 20.9, 1)] + pair(METAL1, 0.5, 0.21, 0.2, 2) + pair(METAL2, 0.5, 0.25, 0.2, 2)
    code, figures, stderr = cli("kusxo.rules", draw(tmp_path, shapes), "--cell", "kusxo_core")
    assert code == 0, stderr
    assert dict(figures) == {"lu_tie_um": pytest.approx(19.9, abs=0.003), "spacing_violations": 1}
    assert "M1.e" in stderr and "M2.e" not in stderr


def test_unreadable_files_fail(tmp_path, cli):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbage.gds").write_bytes(b"not a layout at all")
    whole = draw(tmp_path, BASE + [(METAL1, 0, 0, 1, 1)]).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    for name in ["empty.gds", "garbage.gds", "cut.gds", "missing.gds"]:
        code, figures, stderr = cli("kusxo.rules", tmp_path / name)
        assert code != 0 and not figures and "kusxo.rules:" in stderr, name


@pytest.mark.parametrize("shapes, cell, message", [
    ([], "kusxo_core", "is empty"),
    (BASE, "kusxo_core", "no Metal1"),
    (BASE + [(METAL1, 0, 0, 1, 1)], "nokit", "no cell nokit"),
    (NEAR_NPLUS + [(METAL1, 0, 0, 1, 1)], "kusxo_core", "no substrate tie"),
])
def test_layout_without_something_to_measure_fails(tmp_path, cli, shapes, cell, message):
    code, figures, stderr = cli("kusxo.rules", draw(tmp_path, shapes), "--cell", cell)
    assert code != 0 and not figures and message in stderr
