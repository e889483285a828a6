from wakrim import tech

R = tech.RULES


def _pad(d, layer, x, y, half, side, end, along):
    """A landing pad with `end` enclosure along the wire's direction and `side` across it."""
    ex, ey = (end, side) if along == "x" else (side, end)
    d.rect(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def via1(d, x, y, m1="y", m2="y"):
    """One via1 centred at (x, y); m1 and m2 name the direction of the wire on each layer."""
    half = R["via.1a"] / 2
    d.rect("via", x - half, y - half, x + half, y + half)
    _pad(d, "met1", x, y, half, R["via.4a"], R["via.5a"], m1)
    _pad(d, "met2", x, y, half, R["m2.4"], R["m2.5"], m2)


def via2(d, x, y, m2="x"):
    """One via2 centred at (x, y) with a square met3 pad; m2 names the direction of the met2 wire."""
    half = R["via2.1a"] / 2
    d.rect("via2", x - half, y - half, x + half, y + half)
    _pad(d, "met2", x, y, half, R["via2.4"], R["via2.4a"], m2)
    pad = max(R["m3.4"], (R["m3.1"] - R["via2.1a"]) / 2)
    d.rect("met3", x - half - pad, y - half - pad, x + half + pad, y + half + pad)
