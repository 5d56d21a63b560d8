"""Picture of the drawn cells"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

USAGE = """usage: klayout -zz -r layout/plot_layout.py -rd gds="A.gds B.gds ..." -rd out=PICTURE.png
   or: python3 layout/plot_layout.py PICTURE.png A.gds B.gds ...
Draws the top cell of every GDS side by side, left to right in the order given,
each named below, into one PNG of 1200 x 500 pixels."""

WIDTH = 1200
HEIGHT = 500
LABEL = (1000, 0)
LABEL_HEIGHT = 0.08
GAP = 0.1


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def arguments():
    if "gds" in globals() or "out" in globals():
        return globals().get("out", ""), globals().get("gds", "").split()
    return (sys.argv[1], sys.argv[2:]) if len(sys.argv) > 1 else ("", [])


def read(path):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if len(layout.top_cells()) != 1:
        fail(f"{path} has {len(layout.top_cells())} top cells, expected one")
    if layout.top_cell().bbox().empty():
        fail(f"{path}: top cell {layout.top_cell().name} is empty")
    return layout


def assemble(sources):
    picture = db.Layout()
    picture.dbu = sources[0].dbu
    top = picture.create_cell("cells")
    label = picture.layer(*LABEL)
    font = db.TextGenerator.default_generator()

    # copy every top cell into its own holder
    holders = []
    for source in sources:
        holder = picture.create_cell(source.top_cell().name)
        holder.copy_tree(source.top_cell())
        holders.append((source.top_cell().name, holder))

    # size the names and gaps from the tallest and widest cell
    tallest = max(holder.bbox().height() for _, holder in holders)
    widest = max(holder.bbox().width() for _, holder in holders)
    unit = font.text("X", picture.dbu, 1.0).bbox().height()
    magnification = LABEL_HEIGHT * tallest / unit
    gap = round(GAP * widest)

    # place the cells bottom-aligned with their names below
    x = 0
    for title, holder in holders:
        box = holder.bbox()
        name = font.text(title, picture.dbu, magnification)
        slot = max(box.width(), name.bbox().width())
        shift = x + (slot - box.width()) // 2
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(shift - box.left, -box.bottom)))
        offset = x + (slot - name.bbox().width()) // 2 - name.bbox().left
        top.shapes(label).insert(name.moved(offset, -2 * name.bbox().height() - name.bbox().bottom))
        x += slot + gap
    return picture


def draw(picture, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(picture, False)
    view.max_hier()

    # take the kit's colours when the PDK is installed
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        print(f"layer properties {properties}")
        view.load_layer_props(properties)
    else:
        print("no kit layer properties, default colours")
        view.add_missing_layers()

    # draw the names in solid black
    names = lay.LayerPropertiesNode()
    names.source = f"{LABEL[0]}/{LABEL[1]}@1"
    names.fill_color = 0x000000
    names.frame_color = 0x000000
    names.dither_pattern = 0
    view.insert_layer(view.end_layers(), names)

    # leave a margin around the cells and names
    extent = picture.top_cell().dbbox()
    view.zoom_box(extent.enlarged(0.03 * extent.width(), 0.05 * extent.height()))
    view.save_image(out, WIDTH, HEIGHT)


def main():
    out, paths = arguments()
    if not out or not paths:
        fail(USAGE)

    # read every GDS before drawing
    sources = []
    for path in paths:
        print(f"reading {path}")
        sources.append(read(path))

    print(f"drawing {len(sources)} cells into {out}")
    draw(assemble(sources), out)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


main()
