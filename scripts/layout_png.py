# Layout image for the datasheet

import os

import pya

width, height = 640, 400


# KLayout exits with 0 after sys.exit with a message, so every failure
# raises instead.
def fail(message):
    raise RuntimeError(f"layout_png: {message}")


# Open the GDS and pick the cell
if not os.path.isfile(gds):
    fail(f"{gds}: no such file")
view = pya.LayoutView()
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
if not layout.has_cell(cell):
    fail(f"{gds} holds no cell {cell}")
view.cellview(index).cell = layout.cell(cell)

# Colour the layers
# Without the kit's properties KLayout picks its own colours, which still
# reads, so a missing file only costs the kit's palette.
palette = globals().get("lyp", "")
if palette and os.path.isfile(palette):
    view.load_layer_props(palette)
else:
    print(f"layout_png: no layer properties at '{palette}', using KLayout's colours")
    view.add_missing_layers()

# Show every level and frame the cell
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = layout.cell(cell).dbbox()
margin = 0.06 * max(box.width(), box.height())
view.zoom_box(pya.DBox(box.left - margin, box.bottom - margin, box.right + 2.5 * margin, box.top + margin))


# Mark the outline's size and name the placed cells
def annotate(start, end, text, style, outline):
    annotation = pya.Annotation()
    annotation.p1 = start
    annotation.p2 = end
    annotation.fmt = text
    annotation.style = style
    annotation.outline = outline
    view.insert_annotation(annotation)

offset = 0.5 * margin
size = "$(sprintf('%.1f', D)) um"
annotate(pya.DPoint(box.left, box.top + offset), pya.DPoint(box.right, box.top + offset),
         size, pya.Annotation.StyleArrowBoth, pya.Annotation.OutlineDiag)
annotate(pya.DPoint(box.right + offset, box.bottom), pya.DPoint(box.right + offset, box.top),
         size, pya.Annotation.StyleArrowBoth, pya.Annotation.OutlineDiag)
for instance in layout.cell(cell).each_inst():
    corner = pya.DPoint(instance.dbbox().left, instance.dbbox().bottom - offset)
    annotate(corner, corner, instance.cell.name,
             pya.Annotation.StyleLine, pya.Annotation.OutlineDiag)

# Write the image
view.save_image_with_options(png, width, height, 0, 2, 0, pya.DBox(), False)
if not os.path.isfile(png):
    fail(f"{png} was not written")
print(f"layout_png: wrote {cell} ({box.width():.2f} x {box.height():.2f} um) to {png}")
