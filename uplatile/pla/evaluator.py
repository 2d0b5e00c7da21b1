"""PLA reference evaluator"""

import itertools


def vectors(count):
    """An iterator over every vector of count inputs, input 0 as the most significant bit, so that vector k is the binary of k."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{count!r} inputs: the count must be a whole number")
    return itertools.product((0, 1), repeat=count)


def evaluate(personality, values):
    """The outputs of a personality, a tuple of 0 and 1 with output 0 first, for input values with input 0 first.

    An output is 1 when a cube that drives it with `1` is true. `0`, `~` and the fd don't-care `-` do not drive,
    so the result is the ON-set that the macro is proven against."""
    values = tuple(values)
    if len(values) != personality.inputs:
        raise ValueError(f"{personality.name}: {len(values)} input values given, but it has {personality.inputs} inputs")
    for index, value in enumerate(values):
        if not isinstance(value, int) or value not in (0, 1):
            raise ValueError(f"{personality.name}: input {index} is {value!r}, not 0 or 1")

    # Find the true products
    true = []
    for cube in personality.cubes:
        true.append(all(literal == "-" or int(literal) == value for literal, value in zip(cube.inputs, values)))

    # OR them into each output
    return tuple(int(any(is_true and personality.drives(cube, output) for cube, is_true in zip(personality.cubes, true)))
                 for output in range(personality.outputs))
