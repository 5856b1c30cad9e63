"""Two-level logic: prime implicants, minimal covers and Liberty expressions."""
from ivage.errors import IvageError

MAX_INPUTS = 6


class LogicError(IvageError):
    pass


def bit(row, position, width):
    """Value of input `position` in truth-table row `row`; the first input is the most significant bit."""
    return (row >> (width - 1 - position)) & 1


def _combine(first, second):
    # A cube is (value, mask): mask bits are the inputs that the product leaves out.
    value_a, mask_a = first
    value_b, mask_b = second
    if mask_a != mask_b:
        return None
    difference = value_a ^ value_b
    if difference == 0 or difference & (difference - 1):
        return None
    return value_a & ~difference, mask_a | difference


def prime_implicants(minterms, width):
    """Quine-McCluskey merging of the on-set into its prime implicants."""
    cubes = {(term, 0) for term in minterms}
    primes = set()
    while cubes:
        merged = set()
        used = set()
        ordered = sorted(cubes)
        for index, first in enumerate(ordered):
            for second in ordered[index + 1:]:
                cube = _combine(first, second)
                if cube is not None:
                    merged.add(cube)
                    used.add(first)
                    used.add(second)
        primes |= cubes - used
        cubes = merged
    return sorted(primes)


def covers(cube, term):
    value, mask = cube
    return term & ~mask == value


def literal_count(cube, width):
    return width - bin(cube[1]).count("1")


def minimal_cover(minterms, width):
    """The cover with fewest products, then fewest literals, found by branch and bound."""
    if width > MAX_INPUTS:
        raise LogicError(f"{width} inputs: the minimiser takes at most {MAX_INPUTS}")
    minterms = sorted(set(minterms))
    primes = prime_implicants(minterms, width)
    covering = {term: [p for p in primes if covers(p, term)] for term in minterms}

    def cost(chosen):
        return len(chosen), sum(literal_count(p, width) for p in chosen), sorted(chosen)

    best = None

    def search(chosen, remaining):
        nonlocal best
        if not remaining:
            if best is None or cost(chosen) < cost(best):
                best = list(chosen)
            return
        if best is not None and len(chosen) >= len(best):
            return
        # Branch on the minterm with the fewest candidate primes, which makes
        # essential primes forced moves.
        term = min(remaining, key=lambda t: (len(covering[t]), t))
        for prime in covering[term]:
            search(chosen + [prime], [t for t in remaining if not covers(prime, t)])

    search([], minterms)
    return best


def product_literals(cube, names):
    width = len(names)
    value, mask = cube
    literals = []
    for position, name in enumerate(names):
        if bit(mask, position, width):
            continue
        literals.append(name if bit(value, position, width) else "!" + name)
    return literals


def sop(minterms, names):
    """Minimal sum of products in Liberty syntax, e.g. "(A&B) | (A&C) | (B&C)"."""
    width = len(names)
    rows = 1 << width
    if width == 0:
        raise LogicError("a function needs at least one input")
    if not minterms or len(set(minterms)) == rows:
        raise LogicError("constant function: no sum of products to write")
    cover = minimal_cover(minterms, width)

    def order(cube):
        return [(position, bit(cube[0], position, width))
                for position in range(width) if not bit(cube[1], position, width)]

    products = ["&".join(product_literals(cube, names)) for cube in sorted(cover, key=order)]
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({product})" for product in products)


def evaluate(expression, values):
    """Value of a sum of products in our Liberty form for a dict of input values."""
    for product in expression.split("|"):
        product = product.strip().strip("()")
        result = True
        for literal in product.split("&"):
            literal = literal.strip()
            negated = literal.startswith("!")
            name = literal.lstrip("!")
            if name not in values:
                raise LogicError(f"unknown input {name!r} in {expression!r}")
            result = result and bool(values[name]) != negated
        if result:
            return 1
    return 0
