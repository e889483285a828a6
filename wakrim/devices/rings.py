"""P+ guard ring and deep-n-well N-ring (being drawn)."""


def cells():
    return []
