"""Nets of a layout traced from poly through the contacts and metals."""

import klayout.db as db

# drawn layers, lowest first, and the text layers of the labels
ACTIV = (1, 0)
CHAIN = (("poly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)),
         ("v1", (19, 0)), ("m2", (10, 0)), ("v2", (29, 0)),
         ("m3", (30, 0)))
TEXTS = (("m1", (8, 25)), ("m2", (10, 25)), ("m3", (30, 25)))


class Nets:
    """Gate and metal nets of one cell, named by its labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(
            db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, spec in CHAIN:
            index = layout.find_layer(*spec)
            if index is None:
                self.layers[name] = self.l2n.make_layer(name)
            else:
                self.layers[name] = self.l2n.make_layer(index, name)
        for metal, spec in TEXTS:
            index = layout.find_layer(*spec)
            if index is not None:
                text = self.l2n.make_text_layer(index, f"{metal}_text")
                self.l2n.connect(self.layers[metal], text)

        # source and drain diffusion: the active area outside the gates
        index = layout.find_layer(*ACTIV)
        activ = (self.l2n.make_layer(index, "activ") if index is not None
                 else self.l2n.make_layer("activ"))
        self.layers["sd"] = activ - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")

        # each layer to itself and to the one above
        names = [name for name, _ in CHAIN]
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["sd"], self.layers["cont"])
        for name in ("poly", "sd", "m1", "m2", "m3"):
            self.l2n.connect(self.layers[name])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        """The net of a layer's shape at a point, or None."""
        return self.l2n.probe_net(self.layers[layer], point)


def same(one, other):
    """Two probed nets are one."""
    return (one is not None and other is not None
            and one.cluster_id == other.cluster_id)


def name(net):
    return net.name if net is not None and net.name else ""
