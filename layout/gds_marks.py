# Adds the marker layers that Magic leaves out of the GDS of its poly resistors:
# EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

poly = layout.layer(5, 0)
res = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

count = 0
for cell in layout.each_cell():
    name = cell.name
    if not (name.startswith("rppd_") or name.startswith("rhigh_")):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(res))
    if body.is_empty():
        sys.exit(f"gds_marks: no poly in {name}")
    # the kit's PCells draw EXTBlock 0.18 um around the whole poly
    cell.shapes(extblock).insert(body.sized(int(round(0.18 / layout.dbu))).merged())
    if name.startswith("rhigh_"):
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
    count += 1

if count == 0:
    sys.exit("gds_marks: no resistor cell found")
layout.write(path)
print(f"gds_marks: marked {count} resistor cells in {path}")
