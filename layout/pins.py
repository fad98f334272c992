# Block outlines and labels for the top cell

import sys

import klayout.db as db

# Label purpose of each routing layer in the kit's GDS map
LABELS = {(67, 5): "locali", (68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3", (71, 5): "metal4"}


def block(path):
    """The top cell's name, outline and labels of one block GDS, in um."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LABELS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            if text.string in labels:
                raise SystemExit(f"pins: {path}: label {text.string} appears twice")
            labels[text.string] = (text.x, text.y, layer)
    if not labels:
        raise SystemExit(f"pins: {path}: no labels")
    return top.name, (box.left, box.bottom, box.right, box.top), labels


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: pins.py OUTPUT.tcl BLOCK.gds ...")
    lines = ["# Block outlines and labels, written by layout/pins.py from the block GDS files"]
    for path in argv[1:]:
        name, box, labels = block(path)
        lines.append(f"set outline({name}) {{{' '.join(f'{value:.3f}' for value in box)}}}")
        for label, (x, y, layer) in sorted(labels.items()):
            lines.append(f"set pin({name},{label}) {{{x:.3f} {y:.3f} {layer}}}")
        print(f"pins: {name}, {len(labels)} labels")
    with open(argv[0], "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
