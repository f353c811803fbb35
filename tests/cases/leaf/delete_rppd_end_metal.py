# Deliberate test bug: deletes the Metal1 over the upper end contact of an rppd
#
# test_pcell.py passes this file to leaf/pcell.py as -rd edit=FILE. The script runs it on
# the flattened cell, with layout and cell bound, and must then refuse the leaf because
# terminal 2 has no shape.

contact_layer = layout.find_layer(6, 0)
metal1 = layout.find_layer(8, 0)

# Find the upper end contact
top = max(shape.box.top for shape in cell.shapes(contact_layer).each(pya.Shapes.SBoxes))

# Delete every drawn Metal1 box over it
doomed = [
    shape
    for shape in cell.shapes(metal1).each(pya.Shapes.SBoxes)
    if shape.box.bottom < top <= shape.box.top
]
for shape in doomed:
    cell.shapes(metal1).erase(shape)
print(f"delete_rppd_end_metal.py: deleted {len(doomed)} Metal1 boxes over the Cont at y = {top}")
