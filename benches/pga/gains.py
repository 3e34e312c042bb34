import os
import sys
from pathlib import Path

import decks
import tones

CODES = (("6db", (1, 0, 0)), ("0db", (0, 1, 0)), ("m6db", (1, 1, 0)), ("m12db", (0, 0, 1)))


class GainsError(Exception):
    pass


def simulate(folder: Path, environment=os.environ) -> None:
    """Runs the gains deck at codes 1 to 4 side by side, each in its own
    folder, and leaves tones_NAME.txt of each in folder."""
    written = {}
    for name, bits in CODES:
        values = {"NAME": name, "BIT0": bits[0], "BIT1": bits[1], "BIT2": bits[2]}
        written[f"code_{name}"] = decks.write("gains.sp", environment, GainsError, values)
    decks.run(written, folder, GainsError)


def main(argv=None) -> int:
    """Prints gain, f_low and f_high at codes 1 to 4 from the tones files in
    SIGNOFF_DIR, after running the decks with --simulate. A failed run or a
    file that tones.py cannot read exits 1."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv not in ([], ["--simulate"]):
            raise GainsError(f"unknown arguments {' '.join(argv)}")
        if argv:
            simulate(folder)
    except GainsError as error:
        print(f"gains: {error}", file=sys.stderr)
        return 1
    return tones.main([name for name, _ in CODES])


if __name__ == "__main__":
    sys.exit(main())
