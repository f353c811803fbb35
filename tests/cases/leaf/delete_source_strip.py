# Deliberate test bug: deletes the Metal1 of the leftmost Cont column of a MOS leaf
#
# test_pcell.py passes this file to leaf/pcell.py as -rd edit=FILE. The script runs it on
# the flattened cell, with layout and cell bound, and must then refuse the leaf because
# it finds ng source and drain strips instead of ng + 1.

contact_layer = layout.find_layer(6, 0)
metal1 = layout.find_layer(8, 0)

# Find the leftmost Cont column
column = min(shape.box.left for shape in cell.shapes(contact_layer).each(pya.Shapes.SBoxes))

# Delete every Metal1 box over it, the duplicates of the pmos PCell included
doomed = [
    shape
    for shape in cell.shapes(metal1).each(pya.Shapes.SBoxes)
    if shape.box.left <= column < shape.box.right
]
for shape in doomed:
    cell.shapes(metal1).erase(shape)
print(f"delete_source_strip.py: deleted {len(doomed)} Metal1 boxes over the Cont column at x = {column}")
