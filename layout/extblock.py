import pya

PSD = (14, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
# Magic writes rppd without EXTBlock, so it is drawn here over each resistor's pSD
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(cell.shapes(psd))
layout.write(gds)
