import math

from wakrim.layout import Box, Drawing

SD = 0.29
TRACK = 0.3
TRACK_STEP = 0.6
CUT = 0.17


def _stack(d, x, y, layers):
    """A contact stack centred on (x, y) through the given cut layers, with pads between them."""
    half = CUT / 2 + 0.06
    pads = {"licon": "li1", "mcon": "met1", "via": "met2", "via2": "met3"}
    for cut in layers:
        d.rect(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        d.rect(pads[cut], x - half, y - half, x + half, y + half)


def draw(grid, path, bits, fingers=2, finger_w=6.0, l=3.0, pitch=(10.0, 12.0), offsets=None, name="array",
         missing=()):
    """Writes a unit array of a placement grid with a dummy ring; `offsets` moves single units by (dx, dy) um."""
    offsets = offsets or {}
    side = math.isqrt(len(grid))
    nets = ["REF"] + [f"D{k}" for k in range(bits)] + ["S", "G", "B"]
    d = Drawing(name)
    px, py = pitch
    width = fingers * l + (fingers + 1) * SD
    left = -len(nets) * 1.0 - 1.0
    right = (side + 2) * px
    track_y = {}

    for r in range(-1, side + 1):
        base = (r + 1) * py
        track_y[r] = {net: base + finger_w + 1.0 + t * TRACK_STEP for t, net in enumerate(nets)}
        for net, y in track_y[r].items():
            d.rect("met2", left - 0.2, y, right, y + TRACK)
        for c in range(-1, side + 1):
            position = (r, c)
            if position in missing:
                continue
            inside = 0 <= r < side and 0 <= c < side
            weight = grid[position] if inside else None
            dx, dy = offsets.get(position, (0.0, 0.0))
            ox, oy = (c + 1) * px + dx, base + dy
            drain = weight or "B"
            source = "S" if weight else "B"
            gate = "G" if weight else "B"

            # diffusion, fingers and implant
            d.rect("diff", ox, oy, ox + width, oy + finger_w)
            d.rect("nsdm", ox - 0.125, oy - 0.125, ox + width + 0.125, oy + finger_w + 0.125)
            for i in range(fingers):
                x = ox + SD + i * (l + SD)
                d.rect("poly", x, oy - 0.13, x + l, oy + finger_w + 0.6)
                xc = x + l / 2
                _stack(d, xc, oy + finger_w + 0.4, ["licon", "mcon"])
                _strap(d, xc, oy + finger_w + 0.4, track_y[r][gate])

            # source and drain regions up to the tracks
            for j in range(fingers + 1):
                xc = ox + j * (l + SD) + SD / 2
                net = drain if j % 2 else source
                d.rect("licon", xc - CUT / 2, oy + finger_w / 2 - CUT / 2, xc + CUT / 2, oy + finger_w / 2 + CUT / 2)
                d.rect("li1", xc - 0.1, oy + finger_w / 2 - 0.2, xc + 0.1, oy + finger_w / 2 + 0.2)
                _stack(d, xc, oy + finger_w / 2, ["mcon"])
                _strap(d, xc, oy + finger_w / 2, track_y[r][net])

    # straps at the left, one a net, and the substrate tap under the bulk strap
    bottom = min(y for rows in track_y.values() for y in rows.values())
    top = max(y for rows in track_y.values() for y in rows.values()) + TRACK
    for t, net in enumerate(nets):
        x = left + t * 1.0
        low = bottom - 3.0 if net == "B" else bottom
        strap = d.rect("met3", x - 0.15, low, x + 0.15, top)
        for rows in track_y.values():
            _stack(d, x, rows[net] + TRACK / 2, ["via2"])
        if net == "B":
            y = bottom - 2.5
            d.rect("tap", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            d.rect("psdm", x - 0.55, y - 0.55, x + 0.55, y + 0.55)
            _stack(d, x, y, ["licon", "mcon", "via", "via2"])
        d.pin(net, "met3", Box(strap.x1, top - 0.3, strap.x2, top))
    d.layout.write(str(path))
    return path


def _strap(d, x, y_from, y_track):
    """A met1 strap from a contact at (x, y_from) up to a met2 track, with its via."""
    d.rect("met1", x - 0.145, y_from - 0.145, x + 0.145, y_track + TRACK)
    d.rect("via", x - 0.075, y_track + TRACK / 2 - 0.075, x + 0.075, y_track + TRACK / 2 + 0.075)
