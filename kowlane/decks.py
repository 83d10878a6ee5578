"""Bench decks from benches/decks, filled in for one run."""

import re

from kowlane.spice import ROOT

FOLDER = ROOT / "benches" / "decks"
FIELD = re.compile(r"<<(\w+)(?::([^<>]*))?>>")


class DeckError(ValueError):
    pass


def fill(name, /, **values):
    """The deck benches/decks/NAME.sp with its placeholders filled from values.

    A placeholder is <<key>> or <<key:spec>>, where spec is a Python format
    spec, and a list fills its placeholder with one line per entry. Every
    placeholder must get a value and every value must be used, so a field
    renamed on one side only fails at once.
    """
    path = FOLDER / f"{name}.sp"
    try:
        template = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read ({error.strerror or error})") from None
    used = set()

    def field(match):
        key, spec = match.group(1), match.group(2)
        if key not in values:
            raise DeckError(f"{name}.sp: no value for <<{key}>>")
        used.add(key)
        value = values[key]
        if isinstance(value, (list, tuple)):
            if spec:
                raise DeckError(f"{name}.sp: <<{key}>> is a list of lines and takes no format")
            return "\n".join(str(line) for line in value)
        return format(value, spec or "")

    leftover = FIELD.sub("", template)
    if "<<" in leftover or ">>" in leftover:
        raise DeckError(f"{name}.sp: a placeholder is malformed")
    filled = FIELD.sub(field, template)
    unused = sorted(set(values) - used)
    if unused:
        raise DeckError(f"{name}.sp has no place for " + ", ".join(unused))
    return filled
