"""Cell sizes from LEF."""

from pathlib import Path

import pytest

from blocksynth import sizes
from blocksynth.cells.static import RECIPES
from blocksynth.template import TEMPLATE

README = Path(__file__).resolve().parents[1] / "README.md"
CASES = Path(__file__).resolve().parent / "cases"


def test_kit_cell_present():
    print("reading sg13g2_inv_1 from the kit's LEF")
    assert sizes.kit_size("sg13g2_inv_1") == (1.44, 3.78)


def test_kit_cell_absent():
    with pytest.raises(sizes.SizeError, match="no macro"):
        sizes.kit_size("sg13g2_nocell_1")


def test_wrong_kit_fails():
    with pytest.raises(sizes.SizeError, match="no kit nokit"):
        sizes.kit_size("sg13g2_inv_1", kit="nokit")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.macro_size(tmp_path / "absent.lef", "cell_a")


@pytest.mark.parametrize("case", ["garbled_size.lef", "size_without_height.lef"])
def test_garbled_size_fails(case):
    print(f"reading {case}")
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.macro_size(CASES / case, "cell_a")


def test_zero_width_fails():
    with pytest.raises(sizes.SizeError, match="size of 0.0"):
        sizes.macro_size(CASES / "sizes.lef", "cell_zero")


def test_smallest_width_passes():
    assert sizes.macro_size(CASES / "sizes.lef", "cell_small") == (0.005, 2.94)


def test_macro_without_size_fails():
    # the SIZE of the macro before must not be taken
    with pytest.raises(sizes.SizeError, match="0 SIZE"):
        sizes.macro_size(CASES / "sizes.lef", "cell_bare")


def test_two_sizes_fail():
    with pytest.raises(sizes.SizeError, match="2 SIZE"):
        sizes.macro_size(CASES / "sizes.lef", "cell_twice")


def test_project_cells_match_recipes():
    for name, recipe in RECIPES.items():
        print(f"reading lef/{name}.lef")
        assert sizes.cell_size(name) == (recipe.width, TEMPLATE.height)


def test_readme_table_is_current():
    # the table must be what the generator writes today
    text = README.read_text(encoding="utf-8")
    assert sizes.replace_table(text, sizes.table()) == text, "run make views to renew the README's size table"


def test_table_needs_markers():
    with pytest.raises(sizes.SizeError, match="markers"):
        sizes.replace_table("# no table here\n", sizes.table())
