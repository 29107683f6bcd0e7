"""Pattern files for the TCAM write-then-search test.

Format (one operation per line; '#' starts a comment that runs to the end of the line; blank lines are skipped):

    write  <row> <word>        store <word> in row <row> (decimal, 0 = first row)
    search <key> <expected>    search <key>; <expected> is what each row must answer

<word> and <key> have one character per column, column 0 first: '0', '1' or 'X' (also 'x').
A stored X is "don't care"; a searched X masks the column (SL = SLB = 0).
<expected> has one character per row, row 0 first: '1' match, '0' miss, '-' not checked.

The parser checks every expected vector against the stored words, so a typo in a hand-written pattern is a
file error rather than a false simulator failure. A row that was never written must be '-' in every search
before its first write (its storage cells power up in an unknown state).
"""
from dataclasses import dataclass
from pathlib import Path

from ..errors import ChimlaError
from . import MAX_COLS, MAX_ROWS

TERNARY = "01X"


@dataclass(frozen=True)
class Op:
    kind: str              # "write" or "search"
    line: int
    row: int = -1          # write only
    word: str = ""         # written word or search key, upper-case
    expected: str = ""     # search only


def check_size(rows: int, cols: int) -> None:
    if not (1 <= rows <= MAX_ROWS and 1 <= cols <= MAX_COLS):
        raise ChimlaError(f"array {rows}x{cols} is out of range: rows 1..{MAX_ROWS}, columns 1..{MAX_COLS}")


def matches(stored: str, key: str) -> bool:
    return mismatches(stored, key) == 0


def mismatches(stored: str, key: str) -> int:
    """Columns that pull the ML down: a stored 0/1 against the opposite searched 0/1."""
    return sum(1 for s, k in zip(stored, key) if s != "X" and k != "X" and s != k)


def parse(path, rows: int, cols: int) -> list[Op]:
    check_size(rows, cols)
    path = Path(path)
    if not path.is_file():
        raise ChimlaError(f"pattern file not found: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ChimlaError(f"pattern file {path} cannot be read: {e}") from None
    ops, stored = [], [None] * rows
    for n, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue

        def bad(why):
            raise ChimlaError(f"pattern {path} line {n}: {why}")

        kind = fields[0].lower()
        if kind == "write":
            if len(fields) != 3:
                bad(f"'write' takes a row and a word, got {len(fields) - 1} field(s)")
            if not fields[1].isdigit():
                bad(f"row '{fields[1]}' is not a decimal number")
            row = int(fields[1])
            if row >= rows:
                bad(f"row {row} is outside the array (rows 0..{rows - 1})")
            word = _ternary(fields[2], cols, "word", bad)
            stored[row] = word
            ops.append(Op("write", n, row=row, word=word))
        elif kind == "search":
            if len(fields) != 3:
                bad(f"'search' takes a key and an expected vector, got {len(fields) - 1} field(s)")
            key = _ternary(fields[1], cols, "key", bad)
            exp = fields[2]
            if len(exp) != rows:
                bad(f"expected vector '{exp}' has {len(exp)} characters, the array has {rows} rows")
            if set(exp) - set("01-"):
                bad(f"expected vector '{exp}' may hold only 1 (match), 0 (miss) and - (not checked)")
            for r, e in enumerate(exp):
                if e == "-":
                    continue
                if stored[r] is None:
                    bad(f"row {r} was never written, so its expected answer must be '-'")
                want = "1" if matches(stored[r], key) else "0"
                if e != want:
                    bad(f"row {r} expected '{e}' but stored word {stored[r]} against key {key} gives '{want}'")
            ops.append(Op("search", n, word=key, expected=exp))
        else:
            bad(f"unknown operation '{fields[0]}' (write or search)")
    if not any(op.kind == "search" for op in ops):
        raise ChimlaError(f"pattern {path}: no search operation, nothing to check")
    return ops


def _ternary(s: str, cols: int, what: str, bad) -> str:
    w = s.upper()
    if len(w) != cols:
        bad(f"{what} '{s}' has {len(w)} characters, the array has {cols} columns")
    if set(w) - set(TERNARY):
        bad(f"{what} '{s}' may hold only 0, 1 and X")
    return w


def stored_after(ops: list[Op], rows: int) -> list[list]:
    """The stored words (None = never written) in force at each search, in search order."""
    stored, out = [None] * rows, []
    for op in ops:
        if op.kind == "write":
            stored[op.row] = op.word
        else:
            out.append(list(stored))
    return out
