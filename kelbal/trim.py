"""Balance code search on the signed bridge error."""

import math
from dataclasses import dataclass, field

import numpy as np

# Array sizes: R_BAL 11 bits, fine C_BAL and C_ANT 5 bits, coarse C_BAL 2 bits, coarse C_ANT 3 bits
SIZES = {"rb": 2048, "cb": 32, "ca": 32, "cbr": 4, "car": 8}
ARRAYS = ("rb", "cb", "ca")
FIELDS = ("rb", "cb", "ca", "cbr", "car")

# Order of the code pins on the top level
PIN_ORDER = ("rb", "cb", "cbr", "ca", "car")

# The Newton step aims C_BAL at the lowest code that keeps C_ANT this many LSB
# inside its range, because every step of C_BAL costs k times as much at ANT
CA_MARGIN = 2

MAX_EVALUATIONS = 80

# Least-loss null: the least C_BAL at which a code reaches this isolation, the stretch
# row plus 10 dB for the drift until the next trim
REACH_DB = 55.0

# Neighbourhood of the least-loss code that the refinement searches, in LSB
REFINE_SPAN = {"rb": (-2, 2), "cb": (0, 2), "ca": (-2, 2)}

# Evaluations kept back for the refinement, and its best-predicted codes tried first
REFINE_RESERVE = 20
REFINE_CANDIDATES = 6

# Lattice points tried after the Newton steps, best predicted first
CANDIDATES = 8

# An end code is a null if its error is within this many quantisation floors
FLOOR_MARGIN = 2.0

# How far the linear null may lie past the end of an array, in LSB
END_SLACK = 1.0


class SearchError(RuntimeError):
    """The search could not give a code."""


@dataclass(frozen=True)
class Code:
    rb: int
    cb: int
    ca: int
    cbr: int = 0
    car: int = 0

    def moved(self, array, step):
        values = {name: getattr(self, name) for name in FIELDS}
        values[array] = min(max(values[array] + step, 0), SIZES[array] - 1)
        return Code(**values)

    def bits(self):
        """Return the code pins as {pin name: 0 or 1}, in the order of the top level's pins."""
        pins = {}
        for array in PIN_ORDER:
            value = getattr(self, array)
            for bit in range(int(math.log2(SIZES[array]))):
                pins[f"{array}{bit}"] = (value >> bit) & 1
        return pins

    def at_end(self):
        return [name for name in ARRAYS if getattr(self, name) in (0, SIZES[name] - 1)]


@dataclass
class Result:
    code: Code
    error: complex
    evaluations: int
    history: list = field(default_factory=list)
    # Arrays whose null lies beyond their end; the code is then the best one found
    out_of_range: tuple = ()

    @property
    def in_range(self):
        return not self.out_of_range

    def isolation_db(self):
        return -20 * math.log10(abs(self.error) + 1e-30)


class _Counter:
    """Evaluates codes once each, checks the results and enforces the budget."""

    def __init__(self, evaluate, budget):
        self.evaluate = evaluate
        self.budget = budget
        self.cache = {}
        self.history = []

    def __call__(self, code):
        if code in self.cache:
            return self.cache[code]
        if len(self.cache) >= self.budget:
            raise _BudgetSpent()
        value = self.evaluate(code)
        if value is None:
            raise SearchError(f"the simulator gave no bridge error at {code}")
        try:
            value = complex(value)
        except (TypeError, ValueError) as exc:
            raise SearchError(f"the simulator gave an unreadable bridge error {value!r} at {code}") from exc
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise SearchError(f"the simulator gave a non-finite bridge error {value} at {code}")
        self.cache[code] = value
        self.history.append((code, value))
        return value

    def best(self):
        return min(self.cache.items(), key=lambda item: abs(item[1]))


class _BudgetSpent(Exception):
    pass


def _slopes(count, code, base, steps):
    """Secant slopes of the complex error for each array, probed from code."""
    slopes = {}
    for array, step in steps.items():
        probe = code.moved(array, step)
        if probe == code:
            probe = code.moved(array, -step)
        delta = getattr(probe, array) - getattr(code, array)
        slopes[array] = (count(probe) - base) / delta
    return slopes


def _newton(code, base, slopes):
    """Solve the linear bridge for real codes at the lowest C_BAL that keeps C_ANT inside.

    With three arrays and one complex equation, C_ANT is the free one: for each of its
    codes the R_BAL and C_BAL codes that zero the error follow from a 2 by 2 solve. The
    lowest C_BAL whose C_ANT stays CA_MARGIN LSB inside its range is kept, and where none
    fits, the solution nearest to the ranges (to the LSB) at the lowest C_BAL.
    """
    matrix = np.array([[slopes["rb"].real, slopes["cb"].real], [slopes["rb"].imag, slopes["cb"].imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise SearchError("the R_BAL and C_BAL probes move the bridge error in the same direction")
    best = None
    for ca in range(SIZES["ca"]):
        remainder = base + slopes["ca"] * (ca - code.ca)
        step = np.linalg.solve(matrix, [-remainder.real, -remainder.imag])
        rb = code.rb + step[0]
        cb = code.cb + step[1]
        inside = (0 <= rb <= SIZES["rb"] - 1 and -0.5 <= cb <= SIZES["cb"] - 0.5
                  and CA_MARGIN <= ca <= SIZES["ca"] - 1 - CA_MARGIN)
        outside = max(-rb, rb - (SIZES["rb"] - 1), 0) + max(-cb, cb - (SIZES["cb"] - 1), 0)
        score = (0, cb) if inside else (1, round(outside), cb)
        if best is None or score < best[0]:
            best = (score, rb, cb, ca)
    _, rb, cb, ca = best
    return Code(
        int(round(min(max(rb, 0), SIZES["rb"] - 1))),
        int(round(min(max(cb, 0), SIZES["cb"] - 1))),
        ca,
    )


def search(evaluate, start=Code(600, 8, 16), max_evaluations=MAX_EVALUATIONS, newton_steps=3,
           bal_capacitance=None):
    """Find the code of least loss that nulls the bridge.

    evaluate(code) returns the signed complex bridge error (for example the TX gain over
    the ANT gain at the RX port). Two or three probes give Newton steps for R and C at the
    lowest C_BAL that keeps C_ANT inside its range. Only C_ANT - k C_BAL is fixed by the
    antenna, so several codes null the bridge, and the one with less capacitance on both
    coil ends loses less TX power. The search therefore takes the least capacitance at BAL
    (bal_capacitance(cb), the C_BAL code itself by default) at which an evaluated code
    reaches REACH_DB, refines around it, and returns the deepest code of that
    neighbourhood. Where no code reaches REACH_DB, a coordinate search of 2 LSB on each
    array finishes and the deepest code is returned. Where that code sits at an array end
    and the null lies beyond that end, out_of_range names the arrays, and the code's own
    error says whether it is still usable.
    """
    capacitance = bal_capacitance or float
    count = _Counter(evaluate, max_evaluations - min(REFINE_RESERVE, max_evaluations // 4))
    reach = 10 ** (-REACH_DB / 20)
    steps = {"rb": 16, "cb": 2, "ca": 2}
    code = start
    slopes = {}
    try:
        base = count(code)
        slopes = _slopes(count, code, base, steps)
        for _ in range(newton_steps):
            following = _newton(code, base, slopes)
            if following == code:
                break
            following_error = count(following)
            # Refresh the slope along the largest move, keep the others
            moves = {name: getattr(following, name) - getattr(code, name) for name in ARRAYS}
            largest = max(ARRAYS, key=lambda name: abs(moves[name]) / SIZES[name])
            if moves[largest] and all(moves[name] == 0 for name in ARRAYS if name != largest):
                slopes[largest] = (following_error - base) / moves[largest]
            code, base = following, following_error
            steps = {"rb": 4, "cb": 1, "ca": 1}
            slopes = _slopes(count, code, base, steps)

        # Lattice points predicted to reach, least capacitance first
        code, base = count.best()
        points = _lattice(code, base, slopes)
        reaching = [point for error, point in points if error <= reach]
        reaching.sort(key=lambda point: (capacitance(point.cb), point.cb))
        for candidate in reaching[:CANDIDATES]:
            if abs(count(candidate)) <= reach:
                break

        # Deepest null where none reached, which needs no refinement, so with the whole budget
        if not _reached(count, reach):
            count.budget = max_evaluations
            code, base = count.best()
            for _, candidate in points[:CANDIDATES]:
                count(candidate)
            code, base = count.best()
            _coordinate(count, code, base)
    except _BudgetSpent:
        pass

    count.budget = max_evaluations
    reached = _reached(count, reach)
    if reached:
        centre = min(reached, key=lambda item: (capacitance(item[0].cb), abs(item[1])))[0]
        try:
            _refine(count, centre, slopes)
        except _BudgetSpent:
            pass
        code, error = min(((point, value) for point, value in count.cache.items() if _near(point, centre)),
                          key=lambda item: abs(item[1]))
    else:
        code, error = count.best()
    beyond = ()
    if code.at_end():
        beyond = tuple(_beyond_end(code, error, _local_slopes(count.cache, code, slopes)))
    return Result(code, error, len(count.cache), count.history, beyond)


def _reached(count, reach):
    return [(point, value) for point, value in count.cache.items() if abs(value) <= reach]


def _near(code, centre):
    return all(low <= getattr(code, array) - getattr(centre, array) <= high
               for array, (low, high) in REFINE_SPAN.items())


def _refine(count, centre, slopes):
    """Search the neighbourhood of the least-loss code for its deepest null.

    Local slopes come from one probe on each array inside the neighbourhood. Every pair of
    C_BAL and C_ANT codes there gets the R_BAL code that the slopes predict, the best
    predicted are tried, and a coordinate search of 1 LSB inside the neighbourhood
    finishes.
    """
    base = count.cache[centre]
    local = dict(slopes)
    for array, step in (("rb", 2), ("cb", 1), ("ca", 1)):
        probe = centre.moved(array, step)
        if probe == centre or not _near(probe, centre):
            probe = centre.moved(array, -step)
        if probe != centre and _near(probe, centre):
            local[array] = (count(probe) - base) / (getattr(probe, array) - getattr(centre, array))

    predicted = []
    span = REFINE_SPAN
    for cb_step in range(span["cb"][0], span["cb"][1] + 1):
        for ca_step in range(span["ca"][0], span["ca"][1] + 1):
            remainder = base + local["cb"] * cb_step + local["ca"] * ca_step
            rb_real = -(remainder * local["rb"].conjugate()).real / abs(local["rb"]) ** 2
            rb_real = min(max(rb_real, span["rb"][0]), span["rb"][1])
            for rb_step in {math.floor(rb_real), math.ceil(rb_real)}:
                candidate = Code(centre.rb + rb_step, centre.cb + cb_step, centre.ca + ca_step)
                if not all(0 <= getattr(candidate, array) < SIZES[array] for array in ARRAYS):
                    continue
                predicted.append((abs(remainder + local["rb"] * rb_step), candidate))
    predicted.sort(key=lambda item: (item[0], item[1].rb, item[1].cb, item[1].ca))
    for _, candidate in predicted[:REFINE_CANDIDATES]:
        count(candidate)

    # Polish inside the neighbourhood
    code, value = min(((point, error) for point, error in count.cache.items() if _near(point, centre)),
                      key=lambda item: abs(item[1]))
    _coordinate(count, code, value, steps=(-1, 1), allowed=lambda probe: _near(probe, centre))


def _local_slopes(cache, code, fallback):
    """Slopes at code from neighbours that the search already evaluated, else the fallback."""
    base = cache[code]
    slopes = dict(fallback)
    for array in ARRAYS:
        for step in (1, -1, 2, -2):
            probe = code.moved(array, step)
            if probe != code and probe in cache:
                slopes[array] = (cache[probe] - base) / (getattr(probe, array) - getattr(code, array))
                break
    return slopes


def _beyond_end(code, error, slopes):
    """Arrays at an end whose null lies past that end.

    The null counts as inside when the error is within FLOOR_MARGIN quantisation floors
    (half an LSB of every array) and the linear null of each end array lies within
    END_SLACK LSB of its span. R_BAL and C_BAL are solved with C_ANT held, and C_ANT
    with R_BAL and C_BAL held in turn, keeping the nearer of the two.
    """
    if any(array not in slopes for array in ARRAYS):
        return code.at_end()
    floor = 0.5 * sum(abs(slopes[array]) for array in ARRAYS)
    deep = abs(error) <= FLOOR_MARGIN * floor
    beyond = []
    for array in code.at_end():
        partners = [("rb", "cb")] if array != "ca" else [("rb", "ca"), ("cb", "ca")]
        outside = []
        for first, second in partners:
            matrix = np.array([[slopes[first].real, slopes[second].real], [slopes[first].imag, slopes[second].imag]])
            if abs(np.linalg.det(matrix)) < 1e-30:
                continue
            step = np.linalg.solve(matrix, [-error.real, -error.imag])
            value = getattr(code, array) + step[[first, second].index(array)]
            outside.append(max(-value, value - (SIZES[array] - 1), 0.0))
        if not deep or not outside or min(outside) > END_SLACK:
            beyond.append(array)
    return beyond


def _lattice(code, base, slopes):
    """Integer codes near the linear null for every C_ANT code, with their predicted errors, best first.

    C_BAL and C_ANT steps form a lattice in the imaginary part, so the nearest integer
    point of one array alone can sit far from the best pair. C_BAL's bottom code is kept,
    because the least-loss null often lies there.
    """
    matrix = np.array([[slopes["rb"].real, slopes["cb"].real], [slopes["rb"].imag, slopes["cb"].imag]])
    points = []
    for ca in range(1, SIZES["ca"] - 1):
        remainder = base + slopes["ca"] * (ca - code.ca)
        step = np.linalg.solve(matrix, [-remainder.real, -remainder.imag])
        rb_real, cb_real = code.rb + step[0], code.cb + step[1]
        for rb in {math.floor(rb_real), math.ceil(rb_real)}:
            for cb in {math.floor(cb_real), math.ceil(cb_real)}:
                if not (1 <= rb <= SIZES["rb"] - 2 and 0 <= cb <= SIZES["cb"] - 2):
                    continue
                predicted = remainder + slopes["rb"] * (rb - code.rb) + slopes["cb"] * (cb - code.cb)
                points.append((abs(predicted), Code(rb, cb, ca)))
    points.sort(key=lambda item: (item[0], item[1].rb, item[1].cb, item[1].ca))
    return points


def _coordinate(count, code, base, steps=(-2, -1, 1, 2), allowed=None):
    """Step each array by the given steps while the error falls, to allowed codes only."""
    improved = True
    while improved:
        improved = False
        for array in ARRAYS:
            for step in steps:
                probe = code.moved(array, step)
                if probe == code or (allowed is not None and not allowed(probe)):
                    continue
                value = count(probe)
                if abs(value) < abs(base):
                    code, base, improved = probe, value, True
    return code
