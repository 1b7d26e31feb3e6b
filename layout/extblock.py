# ------------------------------------------------------------------------------
# extblock.py   add EXTBlock over every rppd of Magic's GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck sees no
# resistor without it. The block is drawn over the union of pSD and SalBlock
# in each rppd cell.

import sys

import pya

PSD = (14, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)

# The fourth argument is the least number of rppd cells that the layout must
# hold; a block drawn without resistors gives 0.
source, target, top_name = sys.argv[1:4]
least = int(sys.argv[4]) if len(sys.argv) > 4 else 1

layout = pya.Layout()
layout.read(source)
psd = layout.layer(*PSD)
sal_block = layout.layer(*SAL_BLOCK)
ext_block = layout.layer(*EXT_BLOCK)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = pya.Region(cell.begin_shapes_rec(psd)) + pya.Region(cell.begin_shapes_rec(sal_block))
    if region.is_empty():
        sys.exit(f"extblock: rppd cell {cell.name} has no pSD or SalBlock")
    cell.shapes(ext_block).insert(region.merged())
    count += 1

if count < least:
    sys.exit(f"extblock: {count} rppd cells found, at least {least} expected")

tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"extblock: expected one top cell, found {len(tops)}")
tops[0].name = top_name
layout.write(target)
print(f"extblock: {count} rppd cells marked, {target} written")
