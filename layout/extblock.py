# ============================================================================
# extblock.py              EXTBlock over polysilicon resistors, nSD on rhigh
# ============================================================================

# Magic's GDS output leaves out the EXTBlock layer (111/0) that the kit's
# rppd needs, so it is added here over each resistor's body, heads and
# implant, as the kit's own PCell draws it. Run with: klayout -zz -rd gds=FILE -r extblock.py

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

def drawn(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()

poly, implant = drawn(5), drawn(14)
block = db.Region()
for body in drawn(128).each():
    piece = db.Region(body)
    extent = (piece + poly.interacting(piece) + implant.interacting(piece)).bbox()
    block.insert(extent.enlarged(20, 20))

top.shapes(layout.layer(111, 0)).insert(block.merged())

# nSD over each rhigh, equal to its pSD, which Magic also leaves out
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        cell.shapes(layout.layer(7, 0)).insert(db.Region(cell.shapes(layout.layer(14, 0))).merged())

layout.write(gds)
