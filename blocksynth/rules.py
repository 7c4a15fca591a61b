"""Rule table from the kit's DRC deck."""

import argparse
import functools
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
DECK_FOLDER = Path("libs.tech", "klayout", "tech", "drc", "rule_decks")
DECK_VALUES_FILE = "sg13g2_tech_default.json"
TABLE_PATH = Path(__file__).with_name("rules_sg13g2.json")
TOLERANCE = 1e-9

# match drc_rules['M1_b'] lookups
LOOKUP = re.compile(r"""drc_rules\[\s*['"]([^'"]+)['"]\s*\]""")

# match "# Rule M1.b: ..." and "# Rule LU.b : ..."
RULE_COMMENT = re.compile(r"^\s*#\s*Rule\s+([A-Za-z0-9]+(?:\.[A-Za-z0-9]+)+)\s*:\s*(.*?)\s*$")

# match any comment line
COMMENT = re.compile(r"^\s*#\s?(.*?)\s*$")

# The stated value is the length that ends the statement: "is 0.22 um",
# "is 0.21µm.", "is 400um x 400um". Areas (µm²), percentages and counts
# end otherwise and so state no length.
STATED_LENGTH = re.compile(r"(\d+(?:\.\d+)?)\s*(?:µm|μm|um)\.?\s*$")


class RuleDeckError(Exception):
    """The kit's deck or the rule table cannot be read."""


@dataclass
class Comment:
    file: str
    line: int
    name: str
    text: str
    value: float | None


@dataclass
class Statement:
    key: str
    comments: list[Comment] = field(default_factory=list)
    lookups: list[str] = field(default_factory=list)


def kit_root(kit: str = KIT) -> Path:
    """Folder of a kit under $PDK_ROOT, which need not exist."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def deck_folder(kit: str = KIT) -> Path:
    """Rule deck folder of a kit under $PDK_ROOT."""
    folder = kit_root(kit) / DECK_FOLDER
    if not folder.is_dir():
        raise RuleDeckError(f"no KLayout DRC deck for kit {kit!r}: {folder} is missing")
    return folder


def deck_values(kit: str = KIT) -> dict:
    """The deck's drc_rules object, values as the JSON holds them."""
    path = deck_folder(kit) / DECK_VALUES_FILE

    # read the deck's values
    try:
        values = json.loads(path.read_text(encoding="utf-8"))["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleDeckError(f"cannot read drc_rules from {path}: {error}") from error
    if not isinstance(values, dict) or not values:
        raise RuleDeckError(f"{path} holds no drc_rules object")
    return values


def rule_key(name: str, keys) -> str | None:
    """JSON key of a rule name such as "M1.b", "Cnt.c.SRAM" or "MIM.gR"."""
    key = name.replace(".", "_")
    if key in keys:
        return key

    # match case-blind, e.g. Cnt_c_sram and Mim_gR
    matches = [candidate for candidate in keys if candidate.lower() == key.lower()]
    return matches[0] if len(matches) == 1 else None


def comment_value(text: str) -> float | None:
    """Length in um that a rule statement ends with, if any."""
    match = STATED_LENGTH.search(text)
    return float(match.group(1)) if match else None


def deck_statements(kit: str = KIT) -> dict[str, Statement]:
    """Rule comments and drc_rules lookups of every .drc file, by JSON key."""
    folder = deck_folder(kit)
    keys = deck_values(kit).keys()
    statements: dict[str, Statement] = {}
    files = sorted(folder.rglob("*.drc"))
    if not files:
        raise RuleDeckError(f"no .drc files under {folder}")

    for path in files:
        file = path.relative_to(folder).as_posix()
        lines = path.read_text(encoding="utf-8").splitlines()

        # collect the lookups
        for key in sorted(set(LOOKUP.findall("\n".join(lines)))):
            statements.setdefault(key, Statement(key)).lookups.append(file)

        # collect the rule comments
        for number, line in enumerate(lines):
            match = RULE_COMMENT.match(line)
            if not match:
                continue
            name, text = match.groups()

            # join continuation lines
            for following in lines[number + 1:]:
                continuation = COMMENT.match(following)
                if not continuation or RULE_COMMENT.match(following):
                    break
                text = f"{text} {continuation.group(1)}"

            key = rule_key(name, keys) or name.replace(".", "_")
            comment = Comment(file, number + 1, name, text, comment_value(text))
            statements.setdefault(key, Statement(key)).comments.append(comment)

    return dict(sorted(statements.items()))


def build_table(kit: str = KIT) -> dict[str, float]:
    """Deck value of every numeric key of the deck's table; the open deck checks only some of them."""
    values = deck_values(kit)
    statements = deck_statements(kit)
    keys = {key for key, statement in statements.items() if statement.lookups}
    keys |= {key for key, value in values.items()
             if isinstance(value, (int, float)) and not isinstance(value, bool)}
    keys.add("grid")

    # take the values
    table = {}
    for key in sorted(keys):
        if key not in values:
            raise RuleDeckError(f"the deck reads drc_rules['{key}'] but {DECK_VALUES_FILE} lacks it")
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleDeckError(f"deck value of {key} is not a number: {value!r}")
        table[key] = float(value)
    return table


def render(kit: str = KIT) -> str:
    """Text of the rule table file."""
    document = {
        "generated": (
            f"Generated by `python3 -m blocksynth.rules` from the KLayout DRC deck "
            f"$PDK_ROOT/{kit}/{DECK_FOLDER.as_posix()}; do not edit by hand."
        ),
        "kit": kit,
        "rules": build_table(kit),
    }
    return json.dumps(document, indent=2, ensure_ascii=False) + "\n"


def differences(table: dict, values: dict) -> list[str]:
    """Entries of a table that differ from the deck values."""
    problems = []
    for key, value in sorted(table.items()):
        expected = values.get(key)
        if isinstance(expected, bool) or not isinstance(expected, (int, float)):
            problems.append(f"{key}: deck has no numeric value ({expected!r})")
        elif abs(value - expected) > TOLERANCE:
            problems.append(f"{key}: table {value} but deck {expected}")
    return problems


def comment_mismatches(table: dict, statements: dict[str, Statement]) -> dict[str, list[Comment]]:
    """Rule comments whose stated length differs from the table."""
    mismatches = {}
    for key, value in table.items():
        statement = statements.get(key)
        if statement is None:
            continue
        wrong = [
            comment
            for comment in statement.comments
            if comment.value is not None and abs(comment.value - value) > TOLERANCE
        ]
        if wrong:
            mismatches[key] = wrong
    return mismatches


def load(path=None) -> dict[str, float]:
    """Rule table from the committed JSON file."""
    path = Path(path) if path is not None else TABLE_PATH

    # read the file
    try:
        rules = json.loads(path.read_text(encoding="utf-8"))["rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleDeckError(f"cannot read rule table {path}: {error}") from error
    if not isinstance(rules, dict):
        raise RuleDeckError(f"rule table {path}: 'rules' is not an object")

    # check the values
    for key, value in rules.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleDeckError(f"rule table {path}: {key} is not a number: {value!r}")
    return {key: float(value) for key, value in rules.items()}


@functools.cache
def _table() -> dict[str, float]:
    return load()


def rule(name: str) -> float:
    """Value in um of a rule, named "M1.b" or "M1_b"."""
    table = _table()
    key = rule_key(name, table)
    if key is None:
        raise KeyError(name)
    return table[key]


def grid() -> float:
    """Manufacturing grid in um."""
    return rule("grid")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m blocksynth.rules", description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed table is out of date")
    arguments = parser.parse_args(argv)

    # render from the deck
    try:
        text = render()
    except RuleDeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # compare with the committed file
    if arguments.check:
        current = TABLE_PATH.read_text(encoding="utf-8") if TABLE_PATH.exists() else ""
        if current != text:
            print(f"{TABLE_PATH.name} differs from the deck; run python3 -m blocksynth.rules", file=sys.stderr)
            return 1
        print(f"{TABLE_PATH.name} matches the deck")
        return 0

    # write the table
    TABLE_PATH.write_text(text, encoding="utf-8")
    print(f"wrote {len(json.loads(text)['rules'])} rules to {TABLE_PATH}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
