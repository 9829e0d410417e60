"""Figures that a script printed"""


def figures(out):
    """Every 'name = number' line of a script's output, as a dictionary."""
    printed = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed
