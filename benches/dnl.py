import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 256
LIMIT_LSB = 0.9
CURRENTS_FILE = "dnl_currents.txt"


class InputError(Exception):
    pass


def read_currents(path):
    """Return the 256 currents of a wrdata file with columns code and current."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]  # vector names
    if len(lines) != CODES:
        raise InputError(f"{path}: {len(lines)} rows, expected {CODES}")
    currents = []
    for code, fields in enumerate(lines):
        if len(fields) != 2 or not all(_is_number(field) for field in fields):
            raise InputError(f"{path}: row {code} is not a code and a current: {' '.join(fields)}")
        sweep, current = (float(field) for field in fields)
        if abs(sweep - code) > 1e-6:
            raise InputError(f"{path}: row {code} holds code {sweep:g}")
        currents.append(current)
    return np.array(currents)


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def linearity(currents):
    """DNL of each step (code 1 to 255) and INL of each code, in LSB of the end-point line."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise InputError(f"expected {CODES} finite currents")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise InputError(f"full scale {currents[-1]:g} A is not above zero scale {currents[0]:g} A")
    dnl = np.diff(currents) / lsb - 1
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    return dnl, inl


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dnl: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        dnl, inl = linearity(read_currents(Path(folder) / CURRENTS_FILE))
    except (OSError, InputError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    max_dnl = float(np.max(np.abs(dnl)))
    max_inl = float(np.max(np.abs(inl)))
    print(f"pass = {int(max_dnl <= LIMIT_LSB)}")
    print(f"max_dnl_lsb = {max_dnl:.4f}")
    print(f"max_inl_lsb = {max_inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
