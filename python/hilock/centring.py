"""Trained code against the eye centre."""

import math


def local_step(table, code):
    """Delay step of a per-code delay table at a code, in the table's unit.

    Inside the table it is the mean of the steps on either side of the code; at either end it is the one
    step there.
    """
    if table is None or len(table) < 2:
        raise ValueError("the delay table needs at least two codes")
    values = [float(item) for item in table]
    if not all(math.isfinite(item) for item in values):
        raise ValueError("the delay table holds a value that is not a finite number")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(values):
        raise ValueError(f"code {code!r} is not a code of the {len(values)}-entry table")

    # Take the steps on both sides where they exist
    low = max(code - 1, 0)
    high = min(code + 1, len(values) - 1)
    step = (values[high] - values[low]) / (high - low)
    if not step > 0:
        raise ValueError(f"the delay table does not rise about code {code}")
    return step


def centre_error_steps(early, late, table, code):
    """How far the sampling point sits from the eye centre, in delay steps of the line at the trained code.

    early and late are the sampling margins on either side of the sampling point, in s, and table is the
    decision line's delay per code, in s.
    """
    for name, value in (("early", early), ("late", late)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} margin {value!r} is not a finite number")
        if value < 0:
            raise ValueError(f"the {name} margin {value!r} is negative")
    return abs(early - late) / 2 / local_step(table, code)
