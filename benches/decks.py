# ----------------------------------------------------------------------------
# decks.py: run one ngspice deck and read its printed figures
# ----------------------------------------------------------------------------
"""One ngspice run in batch mode, for the benches' own scripts."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector", re.M)


class DeckError(Exception):
    """ngspice failed, or a figure is missing from its output."""


def run(deck, text, expect=(), timeout=None):
    """Write text to deck, run it in the deck's folder, and return {name: value}
    of the figures in expect, printed as "name = value".

    The log goes beside the deck. A run whose operating point fell back to a
    transient one fails like an ngspice error.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DeckError(f"{deck.stem}: ngspice did not run: {error}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or ERRORS.search(output) or "Transient op" in output:
        raise DeckError(f"{deck.stem} failed, or its operating point fell back to a transient one; see {log}")
    values = {}
    for key in expect:
        found = re.search(rf"^{key} = (\S+)\s*$", done.stdout, re.M)
        if not found:
            raise DeckError(f"{deck.stem} printed no {key}; see {log}")
        values[key] = float(found.group(1))
    return values


def load(path, columns, least_rows):
    """Rows of a wrdata file: the expected number of columns, at least least_rows rows, all finite."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != columns or len(rows) < least_rows or not np.all(np.isfinite(rows)):
        raise DeckError(f"{path} holds {rows.shape} values, not {columns} finite columns")
    return rows
