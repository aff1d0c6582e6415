import pya

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 0.18  # um, Rppd.d

# Magic draws rppd without the EXTBlock that the kit's rules and extraction need.
# source and target come from klayout's -rd options.
layout = pya.Layout()
layout.read(source)
poly, body, block = (layout.layer(*number) for number in (GATPOLY, POLYRES, EXTBLOCK))
grow = round(ENCLOSURE / layout.dbu)
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    resistors = (pya.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    cell.shapes(block).insert(resistors.sized(grow))
layout.write(target)
