"""Common-centroid binary mirror array (being drawn)."""


def cells(sizing):
    return []
