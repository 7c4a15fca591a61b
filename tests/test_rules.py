"""Rule table against the kit's DRC deck."""

import json

import pytest

from blocksynth import rules

# Rules whose "# Rule X: ... is N um" comment in the kit's deck disagrees with
# the kit's own JSON, as (rule key, reason). The table follows the JSON for
# these. None today: every length stated in a rule comment agrees.
KIT_COMMENT_MISMATCHES: list[tuple[str, str]] = []


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def statements():
    return rules.deck_statements()


def test_table_equals_deck_json(table):
    # compare every entry
    values = rules.deck_values()
    print(f"comparing {len(table)} rules with {rules.DECK_VALUES_FILE}")
    assert rules.differences(table, values) == []


def test_table_holds_every_deck_lookup(table, statements):
    # find the lookups
    read = {key for key, statement in statements.items() if statement.lookups}
    print(f"{len(read)} keys read through drc_rules[...], {len(table)} in the table")
    assert read | {"grid"} <= set(table)


def test_comments_agree_with_table(table, statements):
    # find the disagreeing comments
    mismatches = rules.comment_mismatches(table, statements)
    stated = [
        key
        for key in table
        if key in statements and any(comment.value is not None for comment in statements[key].comments)
    ]
    print(f"{len(stated)} rules state a length in a comment, {len(mismatches)} disagree")
    for key, comments in mismatches.items():
        for comment in comments:
            print(f"  {key}: {comment.file}:{comment.line} says {comment.value}, JSON {table[key]}")

    # check the known list
    assert set(mismatches) == {key for key, _ in KIT_COMMENT_MISMATCHES}


def test_comment_parser(statements):
    # parse the unit spellings
    for text in ("Min. Metal1 space or notch is 0.18µm", "space is 0.18 µm", "space is 0.18 um."):
        assert rules.comment_value(text) == 0.18
    assert rules.comment_value("area (µm²) is 174800.00 µm²") is None

    # join a two-line comment
    statement = statements["M1_e"]
    print(f"M1.e comment: {statement.comments[0].text}")
    assert [comment.value for comment in statement.comments] == [0.22]


def test_comment_mismatch_is_found(table, statements):
    # raise one rule above its comment
    changed = dict(table, M1_e=0.3)
    assert set(rules.comment_mismatches(changed, statements)) == {"M1_e"}


def test_committed_file_is_current():
    # render from the deck
    print(f"checking {rules.TABLE_PATH.name}")
    assert rules.TABLE_PATH.read_text(encoding="utf-8") == rules.render()
    assert rules.main(["--check"]) == 0


def test_missing_deck_raises():
    # try a wrong kit name
    with pytest.raises(rules.RuleDeckError):
        rules.deck_values("nokit")
    with pytest.raises(rules.RuleDeckError):
        rules.deck_statements("nokit")


def test_broken_table_raises(tmp_path):
    # load a garbled copy
    broken = tmp_path / "rules_sg13g2.json"
    broken.write_text(rules.TABLE_PATH.read_text(encoding="utf-8")[:-40], encoding="utf-8")
    with pytest.raises(rules.RuleDeckError):
        rules.load(broken)

    # load a missing file
    with pytest.raises(rules.RuleDeckError):
        rules.load(tmp_path / "absent.json")

    # load a non-numeric value
    document = json.loads(rules.TABLE_PATH.read_text(encoding="utf-8"))
    document["rules"]["M1_b"] = "0.18"
    broken.write_text(json.dumps(document), encoding="utf-8")
    with pytest.raises(rules.RuleDeckError):
        rules.load(broken)


def test_comparison_catches_lowered_rule(table):
    values = rules.deck_values()

    # lower M1.b by one grid step
    lowered = dict(table, M1_b=values["M1_b"] - 0.005)
    print(f"M1_b lowered to {lowered['M1_b']}")
    assert rules.differences(lowered, values) != []

    # keep M1.b at the deck value
    exact = dict(table, M1_b=values["M1_b"])
    assert rules.differences(exact, values) == []


def test_rule_lookup():
    # look up both spellings
    assert rules.rule("M1.b") == 0.18
    assert rules.rule("M1_b") == 0.18
    assert rules.grid() == 0.005

    # look up an unknown rule
    with pytest.raises(KeyError):
        rules.rule("M1.zz")
