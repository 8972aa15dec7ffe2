import klayout.db as db

PINS = {"met1": (68, 16), "met2": (69, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5)}


def nm(value):
    # on the 5 nm grid, for sizes that do not halve onto it
    return 5 * int(round(value * 200))


class Canvas:
    """One top cell in a new layout, with rectangles, contact arrays and pins in um."""

    def __init__(self, name, layers, cuts):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in layers.items()}
        self.cut_sizes = cuts

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        size, minimum = self.cut_sizes[layer]
        space = space or minimum

        def places(low, high):
            count = int((high - low - size) // (size + space) + 1e-9) + 1
            span = count * size + (count - 1) * space
            start = nm(low) + (nm(high - low - span) // 2) // 5 * 5
            return [start + i * nm(size + space) for i in range(count)]

        for x in places(x0, x1):
            for y in places(y0, y1):
                self.top.shapes(self.index[layer]).insert(db.Box(x, y, x + nm(size), y + nm(size)))

    def label(self, layer, text, x0, y0, x1, y1):
        pin = self.layout.layer(*PINS[layer])
        self.top.shapes(pin).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        centre = db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))
        self.top.shapes(pin).insert(db.Text(text, centre))
        self.top.shapes(self.layout.layer(*TEXTS[layer])).insert(db.Text(text, centre))
