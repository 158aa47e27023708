import math
import re
from pathlib import Path

LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    """The `name = value` lines that a command bench printed, every one of them a finite number printed once."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path} line {number}: '{line}' is not 'name = value'")
        if match[1] in found:
            raise ValueError(f"{path} line {number}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: '{match[2]}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: '{match[2]}' is not finite")
        found[match[1]] = value
    return found
