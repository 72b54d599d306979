from __future__ import annotations

import dataclasses
import math
import tomllib
from decimal import Decimal
from pathlib import Path

PATH = Path(__file__).with_name("rules.toml")

SOURCES = ("magic", "signoff_deck", "full_deck")
SOURCE_TITLES = {
    "magic": "Magic",
    "signoff_deck": "sign-off deck",
    "full_deck": "full deck",
}
GROUPS = (
    "diffusion", "poly", "licon", "li1", "mcon", "met1",
    "wells", "implants", "hvi", "hvntm", "latchup",
)
# Kinds that take the group's published margin.
MARGIN_KINDS = ("width", "spacing", "enclosure", "extension", "distance")
# Kinds that are drawn at the kit value: exact cut sizes, areas, and
# conditions (a rule such as "must not straddle", recorded with value 0).
EXACT_KINDS = ("size", "area", "condition")
KINDS = MARGIN_KINDS + EXACT_KINDS
# Kinds whose rule is a maximum rather than a minimum.
MAXIMUM_KINDS = ("distance",)

_RULE_KEYS = {
    "name", "what", "group", "kind", "kit", "margin", "drawn", "parameter",
} | set(SOURCES)


class RulesError(ValueError):
    """The rule table cannot be loaded or is not consistent."""


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    what: str
    group: str
    kind: str
    kit: float
    margin: float
    drawn: float
    magic: float | None = None
    signoff_deck: float | None = None
    full_deck: float | None = None
    parameter: bool = False

    def sources(self) -> dict[str, float]:
        """The value each source gives, for the sources that have the rule."""
        values = {s: getattr(self, s) for s in SOURCES}
        return {s: v for s, v in values.items() if v is not None}

    def kit_from(self) -> tuple[str, ...]:
        """The sources whose value is the kit value."""
        return tuple(s for s, v in self.sources().items() if _d(v) == _d(self.kit))


def _d(value: float) -> Decimal:
    return Decimal(str(value))


def _round_to_grid(value: Decimal, grid: Decimal, up: bool) -> Decimal:
    steps = value / grid
    steps = Decimal(math.ceil(steps) if up else math.floor(steps))
    return steps * grid


def _number(where: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RulesError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


class RuleTable:
    """A loaded and checked rule table."""

    def __init__(self, path: str | Path = PATH):
        self.path = Path(path)
        try:
            text = self.path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as err:
            raise RulesError(f"cannot read rule table {self.path}: {err}") from err
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as err:
            raise RulesError(f"rule table {self.path} is not valid TOML: {err}") from err
        self.grid, self.margins = self._header(data)
        self._rules: dict[str, Rule] = {}
        entries = data.get("rule")
        if not isinstance(entries, list) or not entries:
            raise RulesError(f"rule table {self.path} has no [[rule]] entries")
        for index, entry in enumerate(entries):
            rule = self._rule(index, entry)
            if rule.name in self._rules:
                raise RulesError(f"rule table {self.path}: rule {rule.name} appears twice")
            self._rules[rule.name] = rule

    def _header(self, data: dict) -> tuple[float, dict[str, float]]:
        where = f"rule table {self.path}"
        if "grid" not in data:
            raise RulesError(f"{where} has no grid")
        grid = _number(where, "grid", data["grid"])
        if grid <= 0:
            raise RulesError(f"{where}: grid must be positive, not {grid}")
        margins = data.get("margins")
        if not isinstance(margins, dict):
            raise RulesError(f"{where} has no [margins] table")
        missing = [g for g in GROUPS if g not in margins]
        if missing:
            raise RulesError(f"{where}: [margins] lacks {', '.join(missing)}")
        unknown = [g for g in margins if g not in GROUPS]
        if unknown:
            raise RulesError(f"{where}: [margins] has unknown group {', '.join(unknown)}")
        return grid, {g: _number(where, f"margins.{g}", margins[g]) for g in GROUPS}

    def _rule(self, index: int, entry) -> Rule:
        where = f"rule table {self.path}, rule #{index + 1}"
        if not isinstance(entry, dict):
            raise RulesError(f"{where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise RulesError(f"{where} has no name")
        where = f"rule table {self.path}, rule {name}"
        unknown = sorted(set(entry) - _RULE_KEYS)
        if unknown:
            raise RulesError(f"{where}: unknown field {', '.join(unknown)}")
        for key in ("what", "group", "kind", "kit", "margin", "drawn"):
            if key not in entry:
                raise RulesError(f"{where} has no {key}")
        what = entry["what"]
        if not isinstance(what, str) or not what.strip():
            raise RulesError(f"{where}: what must be a text")
        group, kind = entry["group"], entry["kind"]
        if group not in GROUPS:
            raise RulesError(f"{where}: unknown group {group!r} (one of {', '.join(GROUPS)})")
        if kind not in KINDS:
            raise RulesError(f"{where}: unknown kind {kind!r} (one of {', '.join(KINDS)})")
        parameter = entry.get("parameter", False)
        if not isinstance(parameter, bool):
            raise RulesError(f"{where}: parameter must be true or false")
        values = {k: _number(where, k, entry[k]) for k in ("kit", "margin", "drawn")}
        sources = {s: _number(where, s, entry[s]) for s in SOURCES if s in entry}
        if not sources:
            raise RulesError(f"{where}: no source gives a value")
        rule = Rule(name=name, what=what, group=group, kind=kind,
                    parameter=parameter, **values, **sources)
        self._check(where, rule)
        return rule

    def _check(self, where: str, rule: Rule) -> None:
        maximum = rule.kind in MAXIMUM_KINDS
        sources = {s: _d(v) for s, v in rule.sources().items()}
        strictest = min(sources.values()) if maximum else max(sources.values())
        kit = _d(rule.kit)
        if kit != strictest:
            given = ", ".join(f"{SOURCE_TITLES[s]} {v}" for s, v in sources.items())
            word = "smallest" if maximum else "largest"
            raise RulesError(
                f"{where}: kit value {kit} is not the {word} source value {strictest} ({given})")

        if rule.kind in EXACT_KINDS or rule.parameter:
            published = Decimal(0)
        else:
            published = _d(self.margins[rule.group])
        if _d(rule.margin) != published:
            why = ("an exact size, area, condition or device parameter"
                   if published == 0 and (rule.kind in EXACT_KINDS or rule.parameter)
                   else f"a {rule.kind} rule of group {rule.group}")
            raise RulesError(
                f"{where}: margin {_d(rule.margin)} is not the published margin {published} "
                f"for {why}")

        grid = _d(self.grid)
        if rule.kind == "area":
            grid = grid * grid
        expected = _round_to_grid(kit + _d(rule.margin), grid, up=not maximum)
        drawn = _d(rule.drawn)
        if drawn != expected:
            how = "down" if maximum else "up"
            raise RulesError(
                f"{where}: drawn value {drawn} is not kit {kit} + margin {_d(rule.margin)} "
                f"rounded {how} to the {grid} grid, which is {expected.normalize()}")

    def rule(self, name: str) -> Rule:
        try:
            return self._rules[name]
        except KeyError:
            raise KeyError(f"no rule {name!r} in {self.path}") from None

    def kit(self, name: str) -> float:
        return self.rule(name).kit

    def margin(self, name: str) -> float:
        return self.rule(name).margin

    def drawn(self, name: str) -> float:
        return self.rule(name).drawn

    def names(self) -> list[str]:
        return list(self._rules)

    def table(self) -> list[Rule]:
        return list(self._rules.values())


_default: RuleTable | None = None


def load(path: str | Path = PATH) -> RuleTable:
    """Load and check a rule table (the project's own by default)."""
    return RuleTable(path)


def _table() -> RuleTable:
    global _default
    if _default is None:
        _default = RuleTable(PATH)
    return _default


def rule(name: str) -> Rule:
    """The whole record of a rule of the project's table."""
    return _table().rule(name)


def kit(name: str) -> float:
    """The kit's value of a rule, in um (um2 for an area)."""
    return _table().kit(name)


def margin(name: str) -> float:
    """The project's published margin of a rule, in um."""
    return _table().margin(name)


def drawn(name: str) -> float:
    """The value the cells are drawn to: kit + margin on the grid, in um."""
    return _table().drawn(name)


def names() -> list[str]:
    """The rule names, in the table's order."""
    return _table().names()


def table() -> list[Rule]:
    """Every rule of the project's table, in the file's order."""
    return _table().table()
