# KLayout script: flattens one cell of a GDS file and keeps only that cell's own labels.
# Run as: klayout -b -r flatten.py -rd gds=IN.gds -rd cell=NAME -rd out=OUT.gds
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"{gds} has no cell {cell}")

# Labels of the cells below would name their nets after flattening and join same-named nets of
# different instances, so only the top cell's labels are kept.
for index in top.called_cells():
    child = layout.cell(index)
    for layer in layout.layer_indexes():
        shapes = child.shapes(layer)
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)

top.flatten(-1, True)
options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(out, options)
