# ==============================================================================
# liberty.py                   pulse width limits from a Liberty library
# ==============================================================================
"""Reader for the few Liberty values that the benches hold a clock against.

Only groups, simple attributes and complex attributes are parsed. A value the
reader needs and does not find fails, so a library of another layout never
reads as a missing limit.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasError, read_text

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\[ \t]*\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                   re.S)
SKIPPED = re.compile(r"\s+$|/\*|//|\\")


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict
    groups: list

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.names)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        label = f"{kind}({name})" if name else kind
        if len(found) != 1:
            raise MeasError(f"{self.kind}({', '.join(self.names)}): "
                            f"expected one {label}, found {len(found)}")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise MeasError(f"{self.kind}({', '.join(self.names)}): no {key}")
        try:
            return float(self.attributes[key][0])
        except ValueError:
            raise MeasError(f"{self.kind}: {key} is not a number") from None


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def _tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise MeasError(f"unreadable Liberty text at character {position}")
        position = match.end()
        token = match.group()
        if not SKIPPED.match(token):
            yield token[1:-1] if token.startswith('"') else token
    if position != len(text):
        raise MeasError(f"unreadable Liberty text at character {position}")


def _arguments(tokens):
    values = []
    for token in tokens:
        if token == ")":
            return values
        if token != ",":
            values.append(token)
    raise MeasError("Liberty text ends inside a parenthesis")


def _body(tokens, group):
    for token in tokens:
        if token == "}":
            return group
        following = next(tokens, None)
        if following == ":":
            value = next(tokens, None)
            if next(tokens, None) != ";":
                raise MeasError(f"attribute {token} is not closed by ';'")
            group.attributes[token] = [value]
        elif following == "(":
            arguments = _arguments(tokens)
            after = next(tokens, None)
            if after == "{":
                group.groups.append(_body(tokens, Group(token, arguments, {}, [])))
            elif after == ";":
                group.attributes[token] = arguments
            else:
                raise MeasError(f"{token}(...) is followed by {after!r}")
        else:
            raise MeasError(f"unexpected {following!r} after {token!r}")
    raise MeasError("Liberty text ends inside a group")


def parse(text):
    """The top group of a Liberty text."""
    tokens = _tokens(text)
    kind = next(tokens, None)
    if kind is None or next(tokens, None) != "(":
        raise MeasError("Liberty text does not open with a group")
    names = _arguments(tokens)
    if next(tokens, None) != "{":
        raise MeasError("Liberty text does not open with a group")
    top = _body(tokens, Group(kind, names, {}, []))
    if next(tokens, None) is not None:
        raise MeasError("Liberty text goes on after its top group")
    return top


def read_library(path):
    return parse(read_text(Path(path)))


# ------------------------------------------------------------------------------
# Minimum pulse width
# ------------------------------------------------------------------------------

def _floats(values, what):
    try:
        return np.array([float(item) for value in values for item in value.split(",")
                         if item.strip()])
    except ValueError:
        raise MeasError(f"{what} holds a value that is not a number") from None


@dataclass(frozen=True)
class PulseLimit:
    """Minimum pulse width against the clock's transition, in seconds."""
    transition: np.ndarray
    width: np.ndarray
    lower: float
    upper: float
    derate: float

    def at(self, transition):
        """Width at a transition measured from lower to upper threshold.

        The table is interpolated linearly, and extrapolated from its end
        points, as a timing analyser reads it.
        """
        indexed = transition * self.derate
        points = self.transition
        if indexed <= points[0]:
            pair = (0, 1)
        elif indexed >= points[-1]:
            pair = (-2, -1)
        else:
            upper = int(np.searchsorted(points, indexed))
            pair = (upper - 1, upper)
        x0, x1 = points[pair[0]], points[pair[1]]
        y0, y1 = self.width[pair[0]], self.width[pair[1]]
        return float(y0 + (y1 - y0) * (indexed - x0) / (x1 - x0))


def pulse_limit(library, cell, pin, level):
    """Minimum low or high pulse width of a clock pin and its thresholds.

    level 'low' reads fall_constraint and the falling slew thresholds, 'high'
    rise_constraint and the rising ones.
    """
    if level not in ("low", "high"):
        raise MeasError(f"level must be low or high, not {level!r}")
    edge = "fall" if level == "low" else "rise"
    unit = library.attributes.get("time_unit", [None])[0]
    scale = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}.get(unit)
    if scale is None:
        raise MeasError(f"time_unit {unit!r} is not read")

    timings = [group for group in library.child("cell", cell).child("pin", pin).children("timing")
               if group.attributes.get("timing_type") == ["min_pulse_width"]]
    if len(timings) != 1:
        raise MeasError(f"{cell}/{pin}: expected one min_pulse_width timing, found {len(timings)}")
    table = timings[0].child(f"{edge}_constraint")
    if "index_1" not in table.attributes or "values" not in table.attributes:
        raise MeasError(f"{cell}/{pin}: the {edge}_constraint table lacks index_1 or values")
    transition = _floats(table.attributes["index_1"], "index_1") * scale
    width = _floats(table.attributes["values"], "values") * scale
    if transition.size < 2 or transition.size != width.size:
        raise MeasError(f"{cell}/{pin}: {transition.size} transitions for {width.size} widths")
    if np.any(np.diff(transition) <= 0):
        raise MeasError(f"{cell}/{pin}: transitions are not increasing")

    lower = library.number(f"slew_lower_threshold_pct_{edge}") / 100
    upper = library.number(f"slew_upper_threshold_pct_{edge}") / 100
    derate = library.number("slew_derate_from_library")
    if not 0 < lower < upper < 1 or derate <= 0:
        raise MeasError(f"slew thresholds {lower}, {upper} or derate {derate} are not usable")
    return PulseLimit(transition, width, lower, upper, derate)


def library_for_supply(folder, supply, tolerance=1e-3):
    """The one library in folder whose nominal voltage is supply."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise MeasError(f"{folder}: no Liberty files")
    voltage = re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", re.M)
    chosen = []
    for path in paths:
        found = voltage.search(path.read_text(errors="replace")[:20000])
        if found and abs(float(found.group(1)) - supply) < tolerance:
            chosen.append(path)
    if len(chosen) != 1:
        raise MeasError(f"{folder}: {len(chosen)} libraries at {supply} V, one is needed")
    return chosen[0]
