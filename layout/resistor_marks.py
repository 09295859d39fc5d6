"""Add the rhigh marker layers that Magic leaves out of its GDS."""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{cell.name} has no pSD to copy")
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        marked += 1
    layout.write(target)
    print(f"marked {marked} rhigh cells")


if __name__ == "__main__":
    main(*sys.argv[1:3])
