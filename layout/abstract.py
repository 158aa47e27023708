from dataclasses import dataclass, field

# SG13G2's routing metals, lowest first
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
UPPER = ("Metal5", "TopMetal1", "TopMetal2")

# a strap takes a row of TopVia2 along it, each 0.9 um with 0.5 um of TopMetal1 around it
STRAP_LENGTH = 20.0
STRAP_WIDTH = 2.0

# a grid step, for shapes that end on the boundary
TOLERANCE = 0.001


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    origin: tuple = (0.0, 0.0)
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    @property
    def boundary(self):
        """The cell's outline in the coordinates of its shapes, which ORIGIN moves to (0, 0)."""
        x, y = self.origin
        return (-x, -y, self.size[0] - x, self.size[1] - y)


class Tokens:
    def __init__(self, text):
        words = []
        for line in text.splitlines():
            words += line.split("#", 1)[0].replace(";", " ; ").split()
        self.words = words
        self.index = 0

    def next(self, context):
        if self.index >= len(self.words):
            raise ValueError(f"LEF ends inside {context}")
        word = self.words[self.index]
        self.index += 1
        return word

    def expect(self, word, context):
        found = self.next(context)
        if found != word:
            raise ValueError(f"expected {word!r} in {context}, found {found!r}")

    def statement(self, context):
        """The words up to the next semicolon."""
        words = []
        while (word := self.next(context)) != ";":
            words.append(word)
        return words

    def done(self):
        return self.index >= len(self.words)


def number(word, context):
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"{word!r} is not a number in {context}") from None


def rectangle(words, context):
    if words[:1] == ["MASK"]:
        words = words[2:]
    if len(words) != 4:
        raise ValueError(f"RECT takes four numbers in {context}, found {' '.join(words) or 'none'}")
    x1, y1, x2, y2 = (number(word, context) for word in words)
    if x1 >= x2 or y1 >= y2:
        raise ValueError(f"RECT {' '.join(words)} in {context} has no area")
    return (x1, y1, x2, y2)


def geometry(tokens, context):
    """LAYER and RECT statements up to END, as (layer, rectangle) pairs."""
    shapes, layer = [], None
    while (word := tokens.next(context)) != "END":
        words = tokens.statement(context)
        if word == "LAYER":
            if not words or words[0] not in METALS:
                raise ValueError(f"layer {' '.join(words)!r} in {context} is not a metal of SG13G2")
            layer = words[0]
        elif word == "RECT":
            if layer is None:
                raise ValueError(f"RECT before any LAYER in {context}")
            shapes.append((layer, rectangle(words, context)))
        else:
            raise ValueError(f"{word} in {context} is not read")
    return shapes


def pin(tokens, name):
    context = f"PIN {name}"
    result = Pin(name)
    while (word := tokens.next(context)) != "END":
        if word == "PORT":
            result.shapes += geometry(tokens, context)
            continue
        words = tokens.statement(context)
        if word == "DIRECTION":
            result.direction = words[0] if words else ""
        elif word == "USE":
            result.use = words[0] if words else ""
    tokens.expect(name, context)
    return result


def macro(tokens, name):
    context = f"MACRO {name}"
    result = Macro(name)
    while (word := tokens.next(context)) != "END":
        if word == "PIN":
            found = pin(tokens, tokens.next(context))
            result.pins[found.name] = found
        elif word == "OBS":
            result.obstructions += geometry(tokens, f"the obstructions of {name}")
        elif word == "ORIGIN":
            words = tokens.statement(context)
            if len(words) != 2:
                raise ValueError(f"ORIGIN takes two numbers in {context}")
            result.origin = tuple(number(word, context) for word in words)
        elif word == "SIZE":
            words = tokens.statement(context)
            if len(words) != 3 or words[1] != "BY":
                raise ValueError(f"SIZE is 'width BY height' in {context}")
            result.size = (number(words[0], context), number(words[2], context))
        else:
            tokens.statement(context)
    tokens.expect(name, context)
    if result.size is None:
        raise ValueError(f"{context} has no SIZE")
    return result


def read(text):
    """Every MACRO of a LEF text by name; a text cut short or not in LEF raises ValueError."""
    tokens = Tokens(text)
    macros = {}
    while True:
        word = tokens.next("the library")
        if word == "MACRO":
            name = tokens.next("the library")
            macros[name] = macro(tokens, name)
        elif word == "END":
            tokens.expect("LIBRARY", "the library")
            break
        else:
            tokens.statement("the library")
    if not tokens.done():
        raise ValueError("text after END LIBRARY")
    if not macros:
        raise ValueError("LEF holds no MACRO")
    return macros


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(shape, box):
    return all(shape[k] >= box[k] - TOLERANCE for k in (0, 1)) and all(shape[k] <= box[k] + TOLERANCE for k in (2, 3))


def at_edge(shape, box):
    return any(abs(shape[k] - box[k]) <= TOLERANCE for k in range(4))


def lanes(shape, box):
    """The four rectangles from a shape straight out to the cell's sides, each as wide as the shape."""
    x1, y1, x2, y2 = shape
    return [(box[0], y1, x2, y2), (x1, y1, box[2], y2), (x1, box[1], x2, y2), (x1, y1, x2, box[3])]


def clear(cell, layer, area):
    return not any(other == layer and overlap(box, area) for other, box in cell.obstructions)


def reached(cell, layer, shape):
    """A shape is reached where it meets the cell's edge on its own layer with no obstruction of that layer
    over it, or from the layer above where no obstruction of that layer covers it and that layer is clear
    over it up to the top metal or runs clear from it to a side of the cell."""
    if at_edge(shape, cell.boundary) and clear(cell, layer, shape):
        return True
    higher = METALS[METALS.index(layer) + 1:]
    if not higher:
        return True
    if not clear(cell, higher[0], shape):
        return False
    return all(clear(cell, metal, shape) for metal in higher) or \
        any(clear(cell, higher[0], lane) for lane in lanes(shape, cell.boundary))


def strap(layer, shape):
    length, width = sorted((shape[2] - shape[0], shape[3] - shape[1]), reverse=True)
    return layer in UPPER and length >= STRAP_LENGTH and width >= STRAP_WIDTH


def access(cell):
    """The pins that a router can't reach, each with the reason."""
    failures = {}
    for name, found in cell.pins.items():
        shapes = [(layer, shape) for layer, shape in found.shapes if inside(shape, cell.boundary)]
        supply = found.use in ("POWER", "GROUND")
        if not found.shapes:
            failures[name] = "no shape"
        elif len(shapes) < len(found.shapes):
            failures[name] = "a shape outside the cell"
        elif not any(reached(cell, layer, shape) for layer, shape in shapes):
            failures[name] = "no shape at the edge on its layer or open to the layer above"
        elif supply and not any(strap(layer, shape) and reached(cell, layer, shape) for layer, shape in shapes):
            failures[name] = (f"no strap of {STRAP_LENGTH:g} by {STRAP_WIDTH:g} um on {', '.join(UPPER)} "
                              "that a router reaches")
    return failures
