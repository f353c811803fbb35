# GDS description for the leaf tests
#
# test_pcell.py runs this under klayout -zz -r with -rd gds=FILE -rd report=FILE and,
# for the reference, -rd pcell=NAME -rd params=JSON (typed as the PCell declares them).
# It writes a JSON report of the built leaf and of the same PCell placed and flattened
# directly, so the test can compare the two without pya of its own.

import json

import pya

CUT_LAYERS = [(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0)]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def layers_of(layout):
    return {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}


# Read the built leaf
built = pya.Layout()
built.read(gds)
top = built.top_cells()
instances = []
for instance in top[0].each_inst() if len(top) == 1 else []:
    array = instance.cell_inst
    instances.append({
        "cell": instance.cell.name,
        "origin": [array.trans.disp.x, array.trans.disp.y],
        "a": [array.a.x, array.a.y],
        "b": [array.b.x, array.b.y],
        "na": array.na,
        "nb": array.nb,
    })

# Place and flatten the PCell directly
reference = pya.Layout()
reference.dbu = built.dbu
reference.technology_name = "sg13g2"
variant = reference.create_cell(pcell, "SG13_dev", json.loads(params))
flat = reference.create_cell("reference")
flat.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
flat.flatten(True)

# Compare every layer and count the cuts
differing = []
for layer in sorted(layers_of(built) | layers_of(reference)):
    if not (flat_region(built, top[0], layer) ^ flat_region(reference, flat, layer)).is_empty():
        differing.append(list(layer))
cuts = {
    f"{layer[0]}/{layer[1]}": [
        flat_region(built, top[0], layer).count(),
        flat_region(reference, flat, layer).count(),
    ]
    for layer in CUT_LAYERS
}

with open(report, "w") as output:
    json.dump({
        "dbu": built.dbu,
        "top_cells": [cell.name for cell in top],
        "cells": sorted(built.cell(index).name for index in range(built.cells())),
        "instances": instances,
        "cuts": cuts,
        "differing_layers": differing,
    }, output, indent=2)
print(f"inspect_gds.py: wrote {report}")
