"""Deck templates: the package ``.sp`` files under ``nadro/spice/decks/``, filled with
:class:`string.Template` (``${name}`` placeholders).  A placeholder left without a value is an
error naming the template and the placeholder."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path
from string import Template

from ..errors import NadroError

DECKS = Path(__file__).resolve().parent / "decks"


@lru_cache(maxsize=None)
def template(name: str) -> Template:
    stem = name[:-3] if name.endswith(".sp") else name
    path = DECKS / f"{stem}.sp"
    if not path.is_file():
        raise NadroError(f"{path}: no such deck template")
    return Template(path.read_text())


def render(name: str, **values: object) -> str:
    try:
        return template(name).substitute({k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise NadroError(f"deck template {name}: no value for placeholder {e.args[0]}") from None
    except ValueError as e:
        raise NadroError(f"deck template {name}: {e}") from None


def number(x: float) -> str:
    """A SPICE number in SI units, exact to the float (e.g. 1.5e-11)."""
    return repr(float(x))
