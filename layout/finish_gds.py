# ==============================================================================
# finish_gds.py       resistor layers that Magic leaves out of GDS
# ==============================================================================

import sys

import klayout.db

PSD       = (14, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)

# Magic writes an rhigh without EXTBlock and nSD, so the kit's extraction
# sees no resistor there. Both go over the resistor's pSD.
path = sys.argv[1]
layout = klayout.db.Layout()
layout.read(path)
source = layout.layer(*PSD)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = klayout.db.Region(cell.shapes(source))
    if region.is_empty():
        sys.exit(f"finish_gds: {cell.name} has no pSD")
    for target in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*target)).insert(region)
    count += 1
if count == 0:
    sys.exit("finish_gds: no rhigh cell found")
layout.write(path)
print(f"finish_gds: {count} resistor cells given nSD and EXTBlock")
