from . import second

TWICE = 2


def doubled(value):
    return second.scaled(value, TWICE)
