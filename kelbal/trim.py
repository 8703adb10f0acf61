"""Balance code search on the signed bridge error."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

# Array sizes: R_BAL 11 bits, fine C_BAL and C_ANT 5 bits, coarse C_BAL 2 bits, coarse C_ANT 3 bits
SIZES = {"rb": 2048, "cb": 32, "ca": 32, "cbr": 4, "car": 8}
ARRAYS = ("rb", "cb", "ca")
FIELDS = ("rb", "cb", "ca", "cbr", "car")

# Order of the code pins on the top level
PIN_ORDER = ("rb", "cb", "cbr", "ca", "car")

# Coarse bank beside each fine capacitor array
COARSE = {"cb": "cbr", "ca": "car"}
BANKS = ("cb", "ca", "cbr", "car")

FREQUENCY = 2.0e9

# Effective steps of the capacitor banks where no tables at the corner are given
NOMINAL_STEP_F = {"cb": 8e-15, "ca": 20e-15, "cbr": 160e-15, "car": 240e-15}

# The Newton step aims C_BAL at the lowest code that keeps C_ANT this many LSB
# inside its range, because every step of C_BAL costs k times as much at ANT
CA_MARGIN = 2

# A coarse step is smaller than the fine span, so a fine code closer than this to an
# end that a coarse step can leave is moved to the neighbouring coarse code
FINE_MARGIN = 2

# Rounds of neighbouring coarse codes
CROSSINGS = 2

MAX_EVALUATIONS = 80

# Newton steps past the first ones while the error stays above this level and still
# falls, because a start far from the null overshoots over the span of the coarse banks
# and takes more steps
FAR_DB = 30.0
EXTRA_NEWTON_STEPS = 3

# Least-loss null: the least C_BAL at which a code reaches this isolation, the stretch
# row plus 10 dB kept in hand for a small drift before the next trim, not for a move
# across the supply range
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

    def cell(self):
        """The coarse codes."""
        return self.cbr, self.car

    def at_end(self):
        """Arrays at an end of their whole range, a capacitor array's coarse and fine codes together."""
        ends = ["rb"] if self.rb in (0, SIZES["rb"] - 1) else []
        for fine, coarse in COARSE.items():
            pair = (getattr(self, fine), getattr(self, coarse))
            if pair in ((0, 0), (SIZES[fine] - 1, SIZES[coarse] - 1)):
                ends.append(fine)
        return ends


# Start code of a trim, near the 50 ohm antenna's null with both coarse banks open
START = Code(600, 8, 16)


class Banks:
    """Admittance of each capacitor bank at every code, at the corner of the trim.

    admittance maps cb, ca, cbr and car to one complex admittance (S) per code, from the
    bank's node (BAL for cb and cbr, ANT for ca and car) to vss at the trim frequency
    with the bank's supply held. Only the differences between codes are used, so a table
    may leave out what every code shares. from_capacitance takes farads instead, and
    nominal() gives evenly stepped banks.

    The search measures C_BAL and C_ANT as positions in LSB of the fine array (its mean
    step from code 0 to its top), the coarse bank's code adding its own change. A
    position is complex where a bank's loss changes with its code.
    """

    def __init__(self, admittance, frequency=FREQUENCY):
        self.frequency = float(frequency)
        self.admittance = {}
        for name in BANKS:
            if name not in admittance:
                raise SearchError(f"no admittance table for {name}")
            try:
                table = np.asarray(admittance[name], dtype=complex)
            except (TypeError, ValueError) as exc:
                raise SearchError(f"unreadable admittance table for {name}") from exc
            if table.shape != (SIZES[name],):
                raise SearchError(f"the {name} table holds {table.size} values, not {SIZES[name]}")
            if not np.all(np.isfinite(table)):
                raise SearchError(f"the {name} table holds a non-finite value")
            self.admittance[name] = table

        self.fine_positions, self.coarse_positions, self._rising = {}, {}, {}
        for fine, coarse in COARSE.items():
            table = self.admittance[fine]
            unit = (table[-1] - table[0]) / (SIZES[fine] - 1)
            if not unit.imag > 0:
                raise SearchError(f"the {fine} table adds no capacitance from code 0 to its top")
            self.fine_positions[fine] = (table - table[0]) / unit
            self.coarse_positions[fine] = (self.admittance[coarse] - self.admittance[coarse][0]) / unit
            # A fine code from a position reads a rising envelope of the table
            self._rising[fine] = np.maximum.accumulate(self.fine_positions[fine].real)

    @classmethod
    def from_capacitance(cls, capacitance, frequency=FREQUENCY):
        """Banks from capacitance tables in farads, one value per code."""
        omega = 2 * math.pi * frequency
        return cls({name: 1j * omega * np.asarray(values, dtype=float) for name, values in capacitance.items()},
                   frequency)

    @classmethod
    def nominal(cls, frequency=FREQUENCY):
        return cls.from_capacitance({name: step * np.arange(SIZES[name]) for name, step in NOMINAL_STEP_F.items()},
                                    frequency)

    def capacitance(self, name, value):
        return float(self.admittance[name][value].imag / (2 * math.pi * self.frequency))

    def bal_capacitance(self, code):
        """Capacitance of the fine and coarse C_BAL banks at a code."""
        return self.capacitance("cb", code.cb) + self.capacitance("cbr", code.cbr)

    def position(self, fine, code):
        return complex(self.fine_positions[fine][getattr(code, fine)]
                       + self.coarse_positions[fine][getattr(code, COARSE[fine])])

    def top(self, fine):
        """Position of the whole array's top code."""
        return float((self.fine_positions[fine][-1] + self.coarse_positions[fine][-1]).real)

    def fine_code(self, fine, position):
        """Real fine code at a position above the fine code 0, carried on at one per LSB past the ends."""
        rising = self._rising[fine]
        if position <= rising[0]:
            return position - rising[0]
        if position >= rising[-1]:
            return SIZES[fine] - 1 + position - rising[-1]
        return float(np.interp(position, rising, np.arange(SIZES[fine])))


@dataclass
class Result:
    code: Code
    error: complex
    evaluations: int
    history: list = field(default_factory=list)
    # Arrays whose null lies beyond the end of their whole range; the code is then the best one found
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


def _coordinates(banks, code):
    """R_BAL code and the C_BAL and C_ANT positions of a code."""
    return {"rb": complex(code.rb), "cb": banks.position("cb", code), "ca": banks.position("ca", code)}


def _slopes(count, banks, code, base, steps):
    """Secant slopes of the complex error for each array, probed from code, per LSB of position."""
    here = _coordinates(banks, code)
    slopes = {}
    for array, step in steps.items():
        probe = code.moved(array, step)
        if probe == code:
            probe = code.moved(array, -step)
        delta = _coordinates(banks, probe)[array] - here[array]
        if delta == 0:
            raise SearchError(f"{probe} and {code} sit at the same {array} position")
        slopes[array] = (count(probe) - base) / delta
    return slopes


def _solve(banks, code, base, slopes):
    """Linear null for every pair of coarse codes and every fine C_ANT code.

    Returns the real R_BAL code and the real position of the fine C_BAL above its code 0,
    each indexed [cbr, car, ca].
    """
    matrix = np.array([[slopes["rb"].real, slopes["cb"].real], [slopes["rb"].imag, slopes["cb"].imag]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise SearchError("the R_BAL and C_BAL probes move the bridge error in the same direction")
    here = _coordinates(banks, code)
    ant = banks.coarse_positions["ca"][None, :, None] + banks.fine_positions["ca"][None, None, :]
    bal = banks.coarse_positions["cb"][:, None, None]
    remainder = base + slopes["ca"] * (ant - here["ca"]) + slopes["cb"] * (bal - here["cb"])
    steps = -np.linalg.inv(matrix) @ np.stack([remainder.real.ravel(), remainder.imag.ravel()])
    return code.rb + steps[0].reshape(remainder.shape), steps[1].reshape(remainder.shape)


def _window(fine, coarse_value, low_end, high_end):
    """Fine codes allowed at a coarse code, FINE_MARGIN inside an end that a coarse step can leave."""
    top = SIZES[fine] - 1
    low = low_end if coarse_value == 0 else FINE_MARGIN
    high = top - high_end if coarse_value == SIZES[COARSE[fine]] - 1 else top - FINE_MARGIN
    return low, high


def _newton(banks, code, base, slopes, cells=None):
    """Solve the linear bridge for real codes at the lowest C_BAL that keeps C_ANT inside.

    With three arrays and one complex equation, C_ANT is the free one: for each of its
    codes, coarse and fine, the R_BAL code and C_BAL position that zero the error follow
    from a 2 by 2 solve, and the lowest coarse C_BAL code whose fine code then lies
    inside its window is taken. At the lowest coarse C_ANT code that has one, the lowest
    C_BAL whose fine C_ANT stays CA_MARGIN LSB inside its range is kept, and where none
    fits, the solution nearest to the ranges (to the LSB) at the lowest C_BAL. The lowest
    coarse code costs at most one fine LSB of C_ANT against the least C_BAL, and it keeps
    the coarse switches open wherever the fine arrays reach. cells limits the coarse codes.
    """
    rb_values, fine_values = _solve(banks, code, base, slopes)
    best = None
    for car in range(SIZES["car"]):
        for ca in range(SIZES["ca"]):
            options = []
            for cbr in range(SIZES["cbr"]):
                if cells is not None and (cbr, car) not in cells:
                    continue
                cb = banks.fine_code("cb", fine_values[cbr, car, ca])
                low, high = _window("cb", cbr, 0, 0)
                miss = max(low - 0.5 - cb, cb - high - 0.5, 0.0)
                options.append((miss > 0, miss, cbr, cb))
            if not options:
                continue
            _, miss, cbr, cb = min(options)
            rb = rb_values[cbr, car, ca]
            bal = banks.coarse_positions["cb"][cbr].real + fine_values[cbr, car, ca]
            inside = 0 <= rb <= SIZES["rb"] - 1 and miss == 0 and CA_MARGIN <= ca <= SIZES["ca"] - 1 - CA_MARGIN
            outside = max(-rb, rb - (SIZES["rb"] - 1), 0) + max(-cb, cb - (SIZES["cb"] - 1), 0)
            score = (0, car, round(bal, 6), ca) if inside else (1, round(outside), round(bal, 6), car, ca)
            if best is None or score < best[0]:
                best = (score, rb, cb, ca, cbr, car)
    _, rb, cb, ca, cbr, car = best
    return Code(
        int(round(min(max(rb, 0), SIZES["rb"] - 1))),
        int(round(min(max(cb, 0), SIZES["cb"] - 1))),
        ca, cbr, car,
    )


def _predict(banks, code, base, slopes, candidate):
    here, there = _coordinates(banks, code), _coordinates(banks, candidate)
    return base + sum(slopes[array] * (there[array] - here[array]) for array in ARRAYS)


def _lattice(banks, code, base, slopes):
    """Integer codes near the linear null for every C_ANT code, with their predicted errors, best first.

    C_BAL and C_ANT steps form a lattice in the imaginary part, so the nearest integer
    point of one array alone can sit far from the best pair. C_BAL's bottom code is kept,
    because the least-loss null often lies there. Every coarse code whose fine window
    holds the null is tried, and of codes with the same capacitances the one with the
    lower coarse codes.
    """
    rb_values, fine_values = _solve(banks, code, base, slopes)
    points = []
    for cbr in range(SIZES["cbr"]):
        cb_low, cb_high = _window("cb", cbr, 0, 1)
        for car in range(SIZES["car"]):
            ca_low, ca_high = _window("ca", car, 1, 1)
            for ca in range(ca_low, ca_high + 1):
                rb_real = rb_values[cbr, car, ca]
                cb_real = banks.fine_code("cb", fine_values[cbr, car, ca])
                for rb in {math.floor(rb_real), math.ceil(rb_real)}:
                    for cb in {math.floor(cb_real), math.ceil(cb_real)}:
                        if not (1 <= rb <= SIZES["rb"] - 2 and cb_low <= cb <= cb_high):
                            continue
                        candidate = Code(rb, cb, ca, cbr, car)
                        points.append((abs(_predict(banks, code, base, slopes, candidate)), candidate))

    # Keep one code of each set with the same capacitances, the one with the lower coarse codes
    kept = {}
    for error, candidate in points:
        place = (candidate.rb,) + tuple(round(value, 6) for array in ("cb", "ca")
                                         for value in (banks.position(array, candidate).real,
                                                       banks.position(array, candidate).imag))
        if place not in kept or candidate.cell() < kept[place][1].cell():
            kept[place] = (error, candidate)
    return sorted(kept.values(), key=lambda item: (item[0], item[1].cbr, item[1].car, item[1].rb, item[1].cb,
                                                   item[1].ca))


def _bal_order(banks, code):
    """Sort key for the least capacitance at BAL, to the attofarad, then the lower coarse codes."""
    return round(banks.bal_capacitance(code) * 1e18), code.cbr, code.car


def search(evaluate, start=START, max_evaluations=MAX_EVALUATIONS, newton_steps=3, banks=None):
    """Find the code of least loss that nulls the bridge.

    evaluate(code) returns the signed complex bridge error (for example the TX gain over
    the ANT gain at the RX port). banks holds the capacitor banks' admittance tables at
    the corner (Banks.nominal() by default). Two or three probes of the fine arrays give
    Newton steps for R and C at the lowest C_BAL that keeps C_ANT inside its range, and
    the coarse codes come from that linear null through the tables. Only C_ANT - k C_BAL
    is fixed by the antenna, so several codes null the bridge, and the one with less
    capacitance on both coil ends loses less TX power. The search therefore takes the
    least capacitance at BAL, fine and coarse banks together, at which an evaluated code
    reaches REACH_DB, refines around it, and returns the deepest code of that
    neighbourhood. Where no code reaches REACH_DB, a coordinate search of 2 LSB on each
    array finishes and the deepest code is returned.

    A coarse step is smaller than the fine span, so a composite code is not monotonic.
    Where the code in hand has a fine code within FINE_MARGIN LSB of an end that a coarse
    step can leave, the neighbouring coarse code is searched as well. Where the returned
    code sits at an end of an array's whole range and the null lies beyond it,
    out_of_range names the arrays, and the code's own error says whether it is still
    usable.
    """
    banks = banks or Banks.nominal()
    count = _Counter(evaluate, max_evaluations - min(REFINE_RESERVE, max_evaluations // 4))
    reach = 10 ** (-REACH_DB / 20)
    code = start
    slopes = {}
    try:
        base = count(code)
        slopes = _slopes(count, banks, code, base, {"rb": 16, "cb": 2, "ca": 2})
        previous = math.inf
        for step in range(newton_steps + EXTRA_NEWTON_STEPS):
            if step >= newton_steps and (abs(base) <= 10 ** (-FAR_DB / 20) or abs(base) >= previous):
                break
            following = _newton(banks, code, base, slopes)
            if following == code:
                break
            previous = abs(base)
            code, base = following, count(following)
            slopes = _slopes(count, banks, code, base, {"rb": 4, "cb": 1, "ca": 1})

        # Lattice points predicted to reach, least capacitance first
        code, base = count.best()
        points = _lattice(banks, code, base, slopes)
        reaching = [point for error, point in points if error <= reach]
        reaching.sort(key=lambda point: _bal_order(banks, point))
        for candidate in reaching[:CANDIDATES]:
            if abs(count(candidate)) <= reach:
                break

        # Deepest null where none reached, which needs no refinement, so with the whole budget
        if not _reached(count, reach):
            count.budget = max_evaluations
            for _, candidate in points[:CANDIDATES]:
                count(candidate)
            code, base = count.best()
            _coordinate(count, code, base)
    except _BudgetSpent:
        pass

    if len(slopes) == len(ARRAYS):
        try:
            _cross(count, banks, slopes, reach)
        except _BudgetSpent:
            pass

    count.budget = max_evaluations
    reached = _reached(count, reach)
    if reached:
        centre = _least_loss(banks, reached)
        try:
            _refine(count, banks, centre, slopes)
        except _BudgetSpent:
            pass
        code, error = min(((point, value) for point, value in count.cache.items() if _near(point, centre)),
                          key=lambda item: abs(item[1]))
    else:
        code, error = count.best()
    beyond = ()
    if code.at_end():
        beyond = tuple(_beyond_end(banks, code, error, _local_slopes(banks, count.cache, code, slopes)))
    return Result(code, error, len(count.cache), count.history, beyond)


def _reached(count, reach):
    return [(point, value) for point, value in count.cache.items() if abs(value) <= reach]


def _least_loss(banks, reached):
    """The reaching code of least capacitance at BAL, of equal ones the one whose fine codes
    leave the refinement its span, then the lower coarse codes, then the deepest."""
    def order(item):
        capacitance, cbr, car = _bal_order(banks, item[0])
        return capacitance, bool(_crossings(item[0])), cbr, car, abs(item[1])

    return min(reached, key=order)[0]


def _near(code, centre):
    return code.cell() == centre.cell() and all(
        low <= getattr(code, array) - getattr(centre, array) <= high for array, (low, high) in REFINE_SPAN.items())


def _crossings(code):
    """Coarse steps that leave a fine code closer than FINE_MARGIN to its end."""
    moves = []
    for fine, coarse in COARSE.items():
        value, cell = getattr(code, fine), getattr(code, coarse)
        if value < FINE_MARGIN and cell > 0:
            moves.append((fine, -1))
        if value > SIZES[fine] - 1 - FINE_MARGIN and cell < SIZES[coarse] - 1:
            moves.append((fine, 1))
    return moves


def _neighbour(banks, code, fine, direction):
    """The code one coarse step over, with the fine code that keeps the position nearest."""
    coarse = COARSE[fine]
    cell = getattr(code, coarse) + direction
    position = banks.position(fine, code).real - banks.coarse_positions[fine][cell].real
    value = int(round(min(max(banks.fine_code(fine, position), 0), SIZES[fine] - 1)))
    return replace(code, **{fine: value, coarse: cell})


def _cross(count, banks, slopes, reach):
    """Search the neighbouring coarse code of a code in hand whose fine code ends near its end.

    The code in hand is the least-loss code that reaches, else the deepest. Its neighbour
    keeps the position, then a Newton step inside that coarse code follows, and where it
    does not reach, a coordinate search inside it.
    """
    tried = set()
    for _ in range(CROSSINGS):
        reached = _reached(count, reach)
        code = _least_loss(banks, reached) if reached else count.best()[0]
        moves = [(code, move) for move in _crossings(code) if (code, move) not in tried]
        if not moves:
            return
        for key in moves:
            tried.add(key)
            neighbour = _neighbour(banks, code, *key[1])
            value = count(neighbour)
            following = _newton(banks, neighbour, value, slopes, cells={neighbour.cell()})
            if abs(count(following)) <= reach:
                continue
            start, error = min(((point, error) for point, error in count.cache.items()
                                if point.cell() == neighbour.cell()), key=lambda item: abs(item[1]))
            _coordinate(count, start, error)


def _refine(count, banks, centre, slopes):
    """Search the neighbourhood of the least-loss code for its deepest null.

    Local slopes come from one probe on each array inside the neighbourhood. Every pair of
    C_BAL and C_ANT codes there gets the R_BAL code that the slopes predict, the best
    predicted are tried, and a coordinate search of 1 LSB inside the neighbourhood
    finishes. The coarse codes stay those of the centre.
    """
    base = count.cache[centre]
    here = _coordinates(banks, centre)
    local = dict(slopes)
    for array, step in (("rb", 2), ("cb", 1), ("ca", 1)):
        probe = centre.moved(array, step)
        if probe == centre or not _near(probe, centre):
            probe = centre.moved(array, -step)
        if probe != centre and _near(probe, centre):
            delta = _coordinates(banks, probe)[array] - here[array]
            if delta != 0:
                local[array] = (count(probe) - base) / delta

    predicted = []
    span = REFINE_SPAN
    for cb_step in range(span["cb"][0], span["cb"][1] + 1):
        for ca_step in range(span["ca"][0], span["ca"][1] + 1):
            shifted = replace(centre, cb=centre.cb + cb_step, ca=centre.ca + ca_step)
            if not all(0 <= getattr(shifted, array) < SIZES[array] for array in ("cb", "ca")):
                continue
            remainder = _predict(banks, centre, base, local, shifted)
            rb_real = -(remainder * local["rb"].conjugate()).real / abs(local["rb"]) ** 2
            rb_real = min(max(rb_real, span["rb"][0]), span["rb"][1])
            for rb_step in {math.floor(rb_real), math.ceil(rb_real)}:
                candidate = replace(shifted, rb=centre.rb + rb_step)
                if not 0 <= candidate.rb < SIZES["rb"]:
                    continue
                predicted.append((abs(remainder + local["rb"] * rb_step), candidate))
    predicted.sort(key=lambda item: (item[0], item[1].rb, item[1].cb, item[1].ca))
    for _, candidate in predicted[:REFINE_CANDIDATES]:
        count(candidate)

    # Polish inside the neighbourhood
    code, value = min(((point, error) for point, error in count.cache.items() if _near(point, centre)),
                      key=lambda item: abs(item[1]))
    _coordinate(count, code, value, steps=(-1, 1), allowed=lambda probe: _near(probe, centre))


def _local_slopes(banks, cache, code, fallback):
    """Slopes at code from neighbours that the search already evaluated, else the fallback."""
    base = cache[code]
    here = _coordinates(banks, code)
    slopes = dict(fallback)
    for array in ARRAYS:
        for step in (1, -1, 2, -2):
            probe = code.moved(array, step)
            if probe != code and probe in cache:
                delta = _coordinates(banks, probe)[array] - here[array]
                if delta != 0:
                    slopes[array] = (cache[probe] - base) / delta
                    break
    return slopes


def _beyond_end(banks, code, error, slopes):
    """Arrays at an end of their whole range whose null lies past that end.

    The null counts as inside when the error is within FLOOR_MARGIN quantisation floors
    (half an LSB of every array) and the linear null of each end array lies within
    END_SLACK LSB of its range. R_BAL and C_BAL are solved with C_ANT held, and C_ANT
    with R_BAL and C_BAL held in turn, keeping the nearer of the two.
    """
    if any(array not in slopes for array in ARRAYS):
        return code.at_end()
    floor = 0.5 * sum(abs(slopes[array]) for array in ARRAYS)
    deep = abs(error) <= FLOOR_MARGIN * floor
    here = {array: value.real for array, value in _coordinates(banks, code).items()}
    ranges = {"rb": (0.0, SIZES["rb"] - 1.0), "cb": (0.0, banks.top("cb")), "ca": (0.0, banks.top("ca"))}
    beyond = []
    for array in code.at_end():
        partners = [("rb", "cb")] if array != "ca" else [("rb", "ca"), ("cb", "ca")]
        outside = []
        for first, second in partners:
            matrix = np.array([[slopes[first].real, slopes[second].real], [slopes[first].imag, slopes[second].imag]])
            if abs(np.linalg.det(matrix)) < 1e-30:
                continue
            step = np.linalg.solve(matrix, [-error.real, -error.imag])
            value = here[array] + step[[first, second].index(array)]
            low, high = ranges[array]
            outside.append(max(low - value, value - high, 0.0))
        if not deep or not outside or min(outside) > END_SLACK:
            beyond.append(array)
    return beyond


def _coordinate(count, code, base, steps=(-2, -1, 1, 2), allowed=None):
    """Step each fine array by the given steps while the error falls, to allowed codes only."""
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
