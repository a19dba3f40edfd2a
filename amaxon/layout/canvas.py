# ==============================================================================
# canvas.py    Shapes, instances and labels of one Magic cell
# ==============================================================================

from dataclasses import dataclass, field

from amaxon.layout.geometry import microns

# Contacts go on after the plain layers, so that no later paint replaces them
CONTACTS = ("psubdiffcont", "viali", "via1", "via2", "via3", "via4")


@dataclass(frozen=True)
class Label:
    text:  str
    layer: str
    rect:  object
    port:  int = None


@dataclass
class Canvas:
    """What the top cell holds, written out as Magic Tcl by tcl()."""

    name:      str
    shapes:    list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels:    list = field(default_factory=list)
    inlined:   list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def place(self, cell, name, x, y, orientation="0"):
        self.instances.append((cell, name, x, y, orientation))

    def inline(self, name):
        """Flatten the placed instance name into this cell."""
        self.inlined.append(name)

    def label(self, text, layer, rect, port=None):
        self.labels.append(Label(text, layer, rect, port))

    def rects(self, layer):
        return [rect for shape_layer, rect in self.shapes
                if shape_layer == layer]

    def tcl(self):
        lines = [f"cellname create {self.name}",
                 f"load {self.name}"]

        # Instances
        for cell, name, x, y, orientation in self.instances:
            turn = "" if orientation == "0" else f"{orientation} "
            lines.append(f"getcell {cell} {turn}child 0 0 parent "
                         f"{microns(x)} {microns(y)}")
            lines.append(f"identify {name}")
        for name in self.inlined:
            lines.append(f"flatten -doinplace {name}")

        # Paint
        ordered = sorted(self.shapes,
                         key=lambda shape: shape[0] in CONTACTS)
        for layer, rect in ordered:
            lines.append(box(rect))
            lines.append(f"paint {layer}")

        # Labels
        for label in self.labels:
            lines.append(box(label.rect))
            lines.append(f"label {label.text} c {label.layer}")
            if label.port is not None:
                lines.append(f"port make {label.port}")
        return "\n".join(lines)


def box(rect):
    return (f"box values {microns(rect.x0)} {microns(rect.y0)} "
            f"{microns(rect.x1)} {microns(rect.y1)}")
