# Deliberate test bug: deletes the Metal1 under the B text of npn13G2
#
# test_pcell.py passes this file to leaf/pcell.py as -rd edit=FILE. The script runs it on
# the flattened cell, with layout and cell bound, and must then refuse the leaf because
# terminal b has no shape.

text_layer = layout.find_layer(63, 0)
metal1 = layout.find_layer(8, 0)

# Find the base text
base = [
    pya.Point(shape.text.x, shape.text.y)
    for shape in cell.shapes(text_layer).each(pya.Shapes.STexts)
    if shape.text.string == "B"
]

# Delete every Metal1 box that holds it
doomed = [
    shape
    for shape in cell.shapes(metal1).each(pya.Shapes.SBoxes)
    if any(shape.box.contains(point) for point in base)
]
for shape in doomed:
    cell.shapes(metal1).erase(shape)
print(f"delete_base_metal.py: deleted {len(doomed)} Metal1 boxes under B")
