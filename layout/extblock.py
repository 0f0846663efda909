# -----------------------------------------------------------------------------
# extblock.py  adds EXTBlock over the rppd resistors of a GDS
# -----------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
PSD_OVER  = 0.18

path   = sys.argv[1]
layout = db.Layout()
layout.read(path)

# Magic leaves EXTBlock out, so it is drawn here over each resistor body and
# its contact heads, grown by the pSD overlap as the kit's PCell does.
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if marker.is_empty():
        continue
    poly  = db.Region(cell.shapes(layout.layer(*GATPOLY))).merged()
    grow  = int(round(PSD_OVER / layout.dbu))
    block = db.Region()
    for body in marker.merged().each():
        heads = poly.interacting(db.Region(body))
        whole = body.bbox() + heads.bbox()
        block.insert(whole.enlarged(grow, grow))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())

layout.write(path)
