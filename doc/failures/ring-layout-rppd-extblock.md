# ring layout: rppd loses its EXTBlock and its contacts

Magic writes the generated rppd without the EXTBlock layer (111/0), so the kit's decks see no resistor there. We now write each rppd cell to GDS, add its poly and PolyRes grown by 0.18 µm as EXTBlock with the klayout module, and read the cell back with `gds readonly true`, so every GDS written from ring.mag keeps that layer. The first try grew only GatPoly, which Magic draws at the two contact heads alone, and Magic then read the body back as 1.18 µm of resistor, so PolyRes is now grown too. After that read, Magic saves the cells it makes next in lambda units without a magscale line, and the script's reader of the generated .mag files now takes the unit from that line. The read-back cell also lists every contact cut as its own polycont, and taking the second of those as the far contact put the vdd and the node via on the same end, which shorted vdd to all eight ring nodes in LVS until the contacts were taken as the lowest and highest cuts.
