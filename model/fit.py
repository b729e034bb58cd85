"""Model parameters from block simulations."""
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values printed as 'name = number', each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        value = float(word)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def read_sweep(text, base):
    """Points of (photocurrent, column voltage) from lines of decades above base and volts."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"line {number}: expected two columns, got {len(words)}")
        decades, voltage = (float(word) for word in words)
        if not (math.isfinite(decades) and math.isfinite(voltage)):
            raise ValueError(f"line {number}: value is not finite")
        points.append((base * 10 ** decades, voltage))
    if len(points) < 4:
        raise ValueError(f"{len(points)} points, at least 4 needed")
    return points


BRIGHT = 100e-9


def level_at(points, current):
    """Column voltage of the sweep point at this photocurrent."""
    found = [voltage for point, voltage in points if abs(point / current - 1) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"the sweep has {len(found)} points at {current:g} A")
    return found[0]


def level(parameters, current):
    """Column level of the model, vcol = a + b*log10(c + iph) + d*sqrt(iph/100 nA)."""
    offset, slope, dark, bright = parameters
    return offset + slope * math.log10(dark + current) + bright * math.sqrt(current / BRIGHT)


def solve(rows, values):
    """Least squares of rows times x against values, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if matrix[pivot][column] == 0:
            raise ValueError("the sweep cannot separate the model's terms")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
            vector[row] -= factor * vector[column]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (vector[row] - sum(matrix[row][j] * result[j] for j in range(row + 1, size))) / matrix[row][row]
    return result


def fit_pixel(points):
    """a, b, c and d of the column level by least squares over the whole sweep.

    a, b and d are linear for a given dark term c, which is searched on a log grid
    from 1e-18 A and refined by golden section."""
    currents = [current for current, _ in points]
    voltages = [voltage for _, voltage in points]

    def linear(dark):
        rows = [[1.0, math.log10(dark + current), math.sqrt(current / BRIGHT)] for current in currents]
        offset, slope, bright = solve(rows, voltages)
        parameters = (offset, slope, dark, bright)
        return parameters, sum((level(parameters, current) - voltage) ** 2 for current, voltage in points)

    grid = [10 ** (exponent / 8) for exponent in range(-144, -79)]
    best = min(range(len(grid)), key=lambda index: linear(grid[index])[1])
    bottom = math.log10(grid[max(best - 1, 0)])
    top = math.log10(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = top - ratio * (top - bottom)
        right = bottom + ratio * (top - bottom)
        if linear(10 ** left)[1] < linear(10 ** right)[1]:
            top = right
        else:
            bottom = left
    parameters = linear(10 ** ((bottom + top) / 2))[0]
    if parameters[1] <= 0:
        raise ValueError("the column does not rise with light")
    return parameters


def residual_dec(parameters, points):
    """Largest distance of the sweep from the fitted curve, in decades of its slope b."""
    return max(abs(level(parameters, current) - voltage) for current, voltage in points) / parameters[1]


def bit_weights(gains):
    """Gain at word 0 and the gain that each bit adds, from {word: gain} at word 0 and each single-bit word."""
    missing = [word for word in (0, 1, 2, 4, 8, 16) if word not in gains]
    if missing:
        raise ValueError("gains missing at words " + ", ".join(str(word) for word in missing))
    weights = [gains[1 << bit] - gains[0] for bit in range(5)]
    if min(weights) <= 0:
        raise ValueError("a bit does not raise the gain")
    return gains[0], weights


def gain(zero, weights, word):
    return zero + sum(weight for bit, weight in enumerate(weights) if (word >> bit) & 1)


def time_constant(residual, time):
    """First-order time constant that leaves this share of a step after this time."""
    if not 0 < residual < 1:
        raise ValueError(f"settling residual {residual} is not between 0 and 1")
    return time / math.log(1 / residual)


def column_step(parameters, low=1e-9, high=10e-9):
    return level(parameters, high) - level(parameters, low)


def error_pct(model, transistors):
    if transistors == 0:
        raise ValueError("the transistor slope is zero")
    return abs(model / transistors - 1) * 100
