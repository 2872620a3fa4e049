import math
from pathlib import Path

# k/q in V/K, the slope of VT
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


class SlopeError(ValueError):
    pass


def resistor_ratio(a, n):
    """R2/R1 = A / ln N, the ratio that cancels the VBE slope."""
    if n <= 1:
        raise ValueError(f"area ratio N must be above 1, got {n}")
    if a <= 0:
        raise ValueError(f"A must be positive, got {a}")
    return a / math.log(n)


def area_ratio(a, r2_over_r1):
    """N = exp(A / (R2/R1)), the inverse of resistor_ratio."""
    if r2_over_r1 <= 0:
        raise ValueError(f"R2/R1 must be positive, got {r2_over_r1}")
    if a <= 0:
        raise ValueError(f"A must be positive, got {a}")
    return math.exp(a / r2_over_r1)


def read_vbe(path):
    """Read temperature (C) and VBE (V) pairs from a two-column text file, as ngspice's wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise SlopeError(f"{path}: no such file")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) < 2:
            raise SlopeError(f"{path}:{number}: expected temperature and VBE, got {line!r}")
        try:
            temp, vbe = float(fields[0]), float(fields[1])
        except ValueError:
            raise SlopeError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(temp) and math.isfinite(vbe)):
            raise SlopeError(f"{path}:{number}: not a finite number: {line!r}")
        points.append((temp, vbe))
    if len(points) < 3:
        raise SlopeError(f"{path}: need at least 3 points, found {len(points)}")
    return points


def slope_ratio(points, at_c=42.5):
    """A = -(dVBE/dT) / (k/q) at temperature at_c.

    The slope comes from a quadratic least-squares fit over the points, so the curvature of VBE(T) does not
    bias it, and at_c must lie inside the swept range.
    """
    temps = [t for t, _ in points]
    if len(set(temps)) < 3:
        raise SlopeError("need at least 3 distinct temperatures")
    if not min(temps) <= at_c <= max(temps):
        raise SlopeError(f"{at_c} C lies outside the sweep {min(temps)} to {max(temps)} C")

    # fit vbe = c0 + c1 x + c2 x^2 with x = T - at_c, so the slope at at_c is c1
    sums = [0.0] * 5
    moments = [0.0] * 3
    for temp, vbe in points:
        x = temp - at_c
        for power in range(5):
            sums[power] += x ** power
        for power in range(3):
            moments[power] += vbe * x ** power
    matrix = [[sums[row + col] for col in range(3)] for row in range(3)]
    c0, c1, c2 = _solve3(matrix, moments)

    if c1 >= 0:
        raise SlopeError(f"VBE rises with temperature ({c1 * 1e3:.3f} mV/K): not a VBE sweep")
    return -c1 / BOLTZMANN_OVER_Q


def _solve3(matrix, rhs):
    a = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda row: abs(a[row][col]))
        if abs(a[pivot][col]) < 1e-300:
            raise SlopeError("singular fit")
        a[col], a[pivot] = a[pivot], a[col]
        for row in range(3):
            if row != col:
                factor = a[row][col] / a[col][col]
                a[row] = [x - factor * y for x, y in zip(a[row], a[col])]
    return [a[i][3] / a[i][i] for i in range(3)]
