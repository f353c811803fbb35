# Deliberate test bug: deletes the GatPoly of the leftmost finger of a MOS leaf
#
# test_pcell.py passes this file to leaf/pcell.py as -rd edit=FILE. The script runs it on
# the flattened cell, with layout and cell bound, and must then refuse the leaf because
# terminal g has fewer GatPoly fingers than ng.

gatpoly = layout.find_layer(5, 0)

# Find the leftmost finger
finger = min(shape.box.left for shape in cell.shapes(gatpoly).each(pya.Shapes.SBoxes))

# Delete every GatPoly box that starts there
doomed = [shape for shape in cell.shapes(gatpoly).each(pya.Shapes.SBoxes) if shape.box.left == finger]
for shape in doomed:
    cell.shapes(gatpoly).erase(shape)
print(f"delete_gate_poly.py: deleted {len(doomed)} GatPoly boxes at x = {finger}")
