import math
from pathlib import Path


def read(path: Path, names: tuple, error=ValueError, uniform: bool = False) -> list:
    """The columns of a file that ngspice's wrdata writes on one scale
    column, one list per name. The scale must rise, on a uniform step if
    asked, and there must be two lines or more; anything else raises error
    with the file and line."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: cannot be read ({reason})") from None
    columns = [[] for _ in names]
    scale = columns[0]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise error(f"{path}:{number}: {len(words)} columns, expected {', '.join(names[:-1])} and {names[-1]}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: not a finite number: {line.strip()}")
        if scale and values[0] <= scale[-1]:
            raise error(f"{path}:{number}: {names[0]} {values[0]:g} does not rise from {scale[-1]:g}")
        if uniform and len(scale) >= 2:
            step = scale[1] - scale[0]
            if abs(values[0] - scale[-1] - step) > 1e-3 * step:
                raise error(f"{path}:{number}: {names[0]} {values[0]:g} is off the uniform step of {step:g}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(scale) < 2:
        raise error(f"{path}: {len(scale)} lines, too few")
    return columns
