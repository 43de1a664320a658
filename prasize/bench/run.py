"""Bench decks run outside signoff"""

from __future__ import annotations

from pathlib import Path

from prasize.errors import PrasizeError


def compose(deck: str, header: list[str], includes: list[Path], parameters: dict[str, str]) -> str:
    """The deck as signoff runs it: its title, then models, parameters and cells, then its body.

    The deck's own title line stays first, as ngspice reads the first line as the title.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise PrasizeError("bench deck does not open with a title line")
    body = lines[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        raise PrasizeError("bench deck has no .end line")
    added = list(header)
    added += [f".param {name}={value}" for name, value in parameters.items()]
    added += [f".include {path.resolve()}" for path in includes]
    return "\n".join([lines[0], *added, *body]) + "\n"
