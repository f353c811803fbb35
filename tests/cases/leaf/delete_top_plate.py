# Deliberate test bug: deletes the TopMetal1 plate of a cmim leaf
#
# test_pcell.py passes this file to leaf/pcell.py as -rd edit=FILE. The script runs it on
# the flattened cell, with layout and cell bound, and must then refuse the leaf because
# terminal PLUS has no shape.

topmetal1 = layout.find_layer(126, 0)

# Delete every TopMetal1 box
doomed = list(cell.shapes(topmetal1).each(pya.Shapes.SBoxes))
for shape in doomed:
    cell.shapes(topmetal1).erase(shape)
print(f"delete_top_plate.py: deleted {len(doomed)} TopMetal1 boxes")
