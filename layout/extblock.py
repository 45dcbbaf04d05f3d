# Adds the EXTBlock layer (111/0) that Magic does not write over rppd resistors: the resistor's
# GatPoly (5/0) merged with its PolyRes body (128/0), grown by 0.18 um, into the top cell.
# Run by the Makefile after Magic's `gds write`:  $PYTHON_EXE layout/extblock.py GDS TOPCELL
import sys
import klayout.db as db

gds, top = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
cell = ly.cell(top)
gatpoly = db.Region(cell.begin_shapes_rec(ly.layer(5, 0)))
polyres = db.Region(cell.begin_shapes_rec(ly.layer(128, 0)))
res = gatpoly.interacting(polyres) + polyres
block = res.merged().sized(int(round(0.18 / ly.dbu)))
cell.shapes(ly.layer(111, 0)).insert(block)
ly.write(gds)
print(f"extblock: {block.count()} shapes on 111/0 over {polyres.count()} PolyRes bodies")
