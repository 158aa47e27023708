def number(value):
    # adding zero turns a negative zero into a plain one
    return f"{value + 0.0:.3f}".rstrip("0").rstrip(".")


def rectangles(lines, layer, boxes, origin, indent):
    lines.append(f"{indent}LAYER {layer} ;")
    for x1, y1, x2, y2 in boxes:
        corners = (x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1])
        lines.append(f"{indent}  RECT {' '.join(number(v) for v in corners)} ;")


def macro(name, box, pins, obstructions):
    """LEF text of one block. box is the cell's bounding box; pins maps a name to its direction,
    use and shapes by layer; obstructions map a layer to its rectangles; all in the cell's um."""
    x1, y1, x2, y2 = box
    origin = (-x1, -y1)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {number(origin[0])} {number(origin[1])} ;",
             f"  SIZE {number(x2 - x1)} BY {number(y2 - y1)} ;", "  SYMMETRY X Y ;"]
    for pin, (direction, use, shapes) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, boxes in shapes.items():
            rectangles(lines, layer, boxes, origin, "      ")
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        if boxes:
            rectangles(lines, layer, boxes, origin, "    ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
