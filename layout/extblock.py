"""Add EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves that layer out.
EXTBlock covers the resistor's whole poly (GatPoly 5/0 touching PolyRes 128/0), grown by 0.18 um,
as the kit's Magic output rules mean it to. Usage: $PYTHON_EXE layout/extblock.py CELL.gds"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
poly, polyres = ly.layer(5, 0), ly.layer(128, 0)
extb = ly.layer(111, 0)
grow = int(round(0.18 / ly.dbu))
for cell in ly.each_cell():
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    body = db.Region(cell.shapes(poly)).interacting(res) + res
    cell.shapes(extb).insert(body.merged().sized(grow))
ly.write(path)
