import math


def worst(values, minimum=None, maximum=None):
    """The (value, where) pair with the least margin to its limits, from pairs in any order."""
    if minimum is None and maximum is None:
        raise ValueError("give a minimum, a maximum or both")
    pairs = list(values)
    if not pairs:
        raise ValueError("no values to pick from")
    for value, where in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {value!r} is not a finite number")

    def margin(pair):
        sides = []
        if minimum is not None:
            sides.append(pair[0] - minimum)
        if maximum is not None:
            sides.append(maximum - pair[0])
        return min(sides)

    return min(pairs, key=margin)
