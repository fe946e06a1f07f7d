#!/usr/bin/env python3
"""Butterfly static noise margin.

Table columns: vin_a vout_a vin_b vout_b (ngspice `wrdata FILE v(out_a) v(out_b)` after a dc sweep).
"""
import math
import os
import sys


class SnmError(ValueError):
    pass


def _rotated(xs, ys, name):
    """Return the curve as (u, s) with u = x - y rising, s = x + y."""
    u = [x - y for x, y in zip(xs, ys)]
    s = [x + y for x, y in zip(xs, ys)]
    if u[-1] < u[0]:
        u.reverse()
        s.reverse()
    for i in range(1, len(u)):
        if u[i] <= u[i - 1]:
            raise SnmError(f"{name} is not a falling transfer curve")
    return u, s


def _interpolate(us, ss, u):
    low, high = 0, len(us) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if us[middle] <= u:
            low = middle
        else:
            high = middle
    fraction = (u - us[low]) / (us[high] - us[low])
    return ss[low] + fraction * (ss[high] - ss[low])


def _crosses_diagonal(xs, ys):
    signs = {math.copysign(1, y - x) for x, y in zip(xs, ys) if y != x}
    return len(signs) == 2 or any(y == x for x, y in zip(xs, ys))


def snm_mv(vin_a, vout_a, vin_b, vout_b):
    """Side of the largest square in the smaller eye of the butterfly, in mV.

    Curve A is drawn as vout_a against vin_a and curve B mirrored (vin_b against vout_b).
    Along every line of slope 1 the two curves are a distance d apart in x and in y,
    and a square of side d fits between them, so each eye gives half its largest
    gap in x + y. A closed eye (a monostable cell) gives zero or a negative value.
    """
    curves = {"curve a": (vin_a, vout_a), "curve b": (vin_b, vout_b)}
    for name, (xs, ys) in curves.items():
        if len(xs) != len(ys) or len(xs) < 3:
            raise SnmError(f"{name} needs at least 3 points of equal length")
        if any(math.isnan(value) or math.isinf(value) for value in list(xs) + list(ys)):
            raise SnmError(f"{name} holds NaN or infinite values")
        if not _crosses_diagonal(xs, ys):
            raise SnmError(f"{name} never crosses vout = vin")

    # rotate both curves by 45 degrees
    u_a, s_a = _rotated(vin_a, vout_a, "curve a")
    u_b, s_b = _rotated(vout_b, vin_b, "curve b")

    # compare them on the shared diagonal range
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    grid = sorted({u for u in u_a + u_b if low <= u <= high})
    if len(grid) < 2:
        raise SnmError("the two curves share no range")
    gaps = [_interpolate(u_a, s_a, u) - _interpolate(u_b, s_b, u) for u in grid]

    # take the smaller eye
    eye_one = max(gaps) / 2
    eye_two = -min(gaps) / 2
    return 1000 * min(eye_one, eye_two)


def read_table(path):
    columns = [[], [], [], []]
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                if number == 1:
                    continue
                raise SnmError(f"{path}:{number}: not a number")
            if len(row) < 4:
                raise SnmError(f"{path}:{number}: needs 4 columns, has {len(row)}")
            for column, value in zip(columns, row):
                column.append(value)
    if not columns[0]:
        raise SnmError(f"{path}: no data")
    return columns


def main(argv):
    if len(argv) != 2:
        print("usage: snm.py FILE", file=sys.stderr)
        return 2
    path = argv[1]
    if os.environ.get("SIGNOFF_DIR") and not os.path.isabs(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        value = snm_mv(*read_table(path))
    except (OSError, SnmError) as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
