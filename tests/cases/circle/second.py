def scaled(value, factor):
    return value * factor


def twice(value):
    from circle.first import doubled

    return doubled(value)
