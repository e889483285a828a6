"""Nets of a built GDS, found by their met1, met2 and met3 labels, with their shapes layer by layer."""

import klayout.db as kdb

from wakrim import tech
from wakrim.checks import rings
from wakrim.checks.rings import CheckError

METALS = ("met1", "met2", "met3")
LAYERS = ("diff", "tap", "poly", "licon_diff", "licon_poly", "li1", "mcon", "met1", "via", "met2", "via2",
          "met3", "via3", "capm", "via3_capm", "met4")
STACK = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


def load(path, cell=None):
    """The layout and its flattened cell; the single top cell when no name is given."""
    layout, found = rings.load(path, cell)
    found.flatten(-1, True)
    return layout, found


class Nets:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def drawn(name):
            number, datatype = tech.LAYERS[name]
            return l2n.make_layer(layout.layer(number, datatype), name)

        def derived(name, region):
            l2n.register(region, name)
            return region

        diff, tap, poly, licon = drawn("diff"), drawn("tap"), drawn("poly"), drawn("licon")
        layers = {"diff": derived("source_drain", diff - (poly & diff)), "tap": tap}
        # a poly resistor's body does not join its two heads into one net
        layers["poly"] = derived("poly_wire", poly - drawn("poly_res"))
        layers["licon_diff"] = derived("licon_diff", licon.overlapping(diff + tap))
        layers["licon_poly"] = derived("licon_poly", licon.not_overlapping(diff + tap).overlapping(poly))
        for name in STACK:
            if name != "li1" and f"{name}_pin" in tech.LAYERS:
                layers[name] = derived(f"{name}_joined", drawn(name) + drawn(f"{name}_pin"))
            else:
                layers[name] = drawn(name)
        # via3 on a capm lands on the MIM top plate, not on the met3 bottom plate under it
        capm, via3 = drawn("capm"), layers["via3"]
        layers["capm"] = capm
        layers["via3_capm"] = derived("via3_capm", via3.overlapping(capm))
        layers["via3"] = derived("via3_met3", via3.not_overlapping(capm))
        self.layers = layers

        for region in layers.values():
            l2n.connect(region)
        for lower in ("diff", "tap"):
            l2n.connect(layers[lower], layers["licon_diff"])
        l2n.connect(layers["poly"], layers["licon_poly"])
        for contact in ("licon_diff", "licon_poly"):
            l2n.connect(layers[contact], layers["li1"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers["capm"], layers["via3_capm"])
        l2n.connect(layers["via3_capm"], layers["met4"])

        self.texts = {}
        for name in METALS:
            number, datatype = tech.LAYERS[f"{name}_label"]
            index = layout.layer(number, datatype)
            l2n.connect(layers[name], l2n.make_text_layer(index, f"{name}_text"))
            for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
                self.texts.setdefault(text.string, []).append(text)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def um(self, value):
        return value * self.dbu

    def net(self, name):
        """The one net that carries the label `name`."""
        found = []
        if self.circuit is not None:
            found = [net for net in self.circuit.each_net() if name in net.name.split(",")]
        if not found:
            if name in self.texts:
                raise CheckError(f"label {name} lies on no metal of its layer")
            raise CheckError(f"no met1, met2 or met3 label {name}")
        if len(found) > 1:
            raise CheckError(f"label {name} is on {len(found)} disconnected nets")
        return found[0]

    def region(self, net, layer):
        """The net's shapes on `layer` as a merged region.

        diff is the diffusion less its gates and poly leaves out resistor bodies. licon_diff holds the contacts
        on diffusion or tap and licon_poly those on poly. via3 joins met3 to met4, via3_capm a MIM top plate
        (capm) to met4. Each metal includes its pin shapes.
        """
        if layer not in self.layers:
            raise ValueError(f"no net layer {layer}; one of {', '.join(LAYERS)}")
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()


def extract(path, cell=None):
    layout, top = load(path, cell)
    return Nets(layout, top)
