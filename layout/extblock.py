# Add EXTBlock (111/0) over the pSD of every rppd cell that Magic wrote without it
# klayout -b -r layout/extblock.py -rd gds=FILE
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)))
        count += 1
if count == 0:
    raise RuntimeError(f"{gds}: no rppd cell found")
layout.write(gds)
print(f"EXTBlock added to {count} rppd cells")
