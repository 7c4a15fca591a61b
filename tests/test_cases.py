"""The list of placement cases that make cases draws."""

import pytest

from blocksynth import cases


def test_cases_follow_the_signoff_list():
    names = cases.judged()
    print(f"cases drawn for signoff: {names}")
    assert "stage2" in names and "pin_stack" in names
    assert "widest" not in names


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the case list"):
        cases.judged(tmp_path / "none.toml")


def test_garbled_case_list_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[library\ncells = [\n")
    with pytest.raises(SystemExit, match="cannot read the case list"):
        cases.judged(path)
    path.write_text('name = "x"\n')
    with pytest.raises(SystemExit, match="cannot read the case list"):
        cases.judged(path)
