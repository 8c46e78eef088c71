"""CPU seconds of a deck bench, from ngspice's rusage line"""

import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def analysis_seconds(text):
    """Sum of the deck's 'rusage time' lines.

    ngspice restarts its analysis clock at each reset, so a deck prints 'rusage time' once before
    every reset and once at its end, and the lines add up to the whole run.
    """
    found = PATTERN.findall(text)
    if not found:
        raise ValueError("the log has no 'Total analysis time' line: end the deck with 'rusage time'")
    return sum(float(value) for value in found)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"{log} is missing")
    try:
        seconds = analysis_seconds(log.read_text(errors="replace"))
    except ValueError as error:
        sys.exit(f"{log}: {error}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
