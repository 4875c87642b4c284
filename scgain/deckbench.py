"""Run a bench deck through the sign-off header and netlist."""

import re
import sys
from pathlib import Path

from scgain import spice


def parameters():
    """The header's parameter lines, repeated after the deck as the sign-off does."""
    lines = Path(spice.environment("SIGNOFF_HEADER")).read_text().splitlines()
    return "\n".join(l for l in lines if re.match(r"^\s*\.param\s", l, re.I)) + "\n"


def main(deck):
    body = spice.deck_body(deck)
    body = re.sub(r"^\s*\.end\s*$", "", body, flags=re.M | re.I) + parameters() + ".end\n"
    figures = spice.run(Path(deck).stem, body)
    for key, value in figures.items():
        print(f"{key} = {value:.9g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m scgain.deckbench DECK")
    try:
        sys.exit(main(sys.argv[1]))
    except spice.SimulationError as error:
        print(f"deck bench failed: {error}", file=sys.stderr)
        sys.exit(1)
