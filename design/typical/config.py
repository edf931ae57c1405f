"""Write the branch's configuration without the rows that move a corner (`at`), for `make run`.

Usage: python3 design/typical/config.py SOURCE OUT
`signoff sim --corner tt` runs each `at` variant of a row at tt as well and prints it under that row's
name; `make run` is the typical corner alone, so it simulates this copy. Paths in the copy stay
relative to the project's root, where signoff runs.
"""

import sys
import tomllib
from pathlib import Path


class ConfigError(Exception):
    """The source configuration can't be read or split."""


def blocks(text):
    """Split a TOML text into its header and one block a table or array-of-tables heading."""
    parts = [[]]
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            parts.append([])
        parts[-1].append(line)
    return ["".join(part) for part in parts]


def moves_corner(block):
    if not block.startswith("[[spec]]"):
        return False
    try:
        return "at" in tomllib.loads(block)["spec"][0]
    except (tomllib.TOMLDecodeError, KeyError, IndexError) as error:
        raise ConfigError(f"unreadable row: {block.splitlines()[1:2]} ({error})") from None


def typical(text):
    """The configuration text less every [[spec]] row that has an `at` key; (text, rows dropped)."""
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"the configuration does not parse: {error}") from None
    kept, dropped = [], []
    for block in blocks(text):
        if moves_corner(block):
            dropped.append(tomllib.loads(block)["spec"][0].get("name", "?"))
        else:
            kept.append(block)
    return "".join(kept), dropped


def main(source, out):
    try:
        text, dropped = typical(Path(source).read_text())
    except (OSError, ConfigError) as error:
        sys.exit(f"typical config: {error}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"typical config: {out}, without the rows {', '.join(dropped) or '(none)'}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
