"""Enclosure of every poly contact by the nitride poly cut (NPC) in a drawn cell.

The kit's periphery rule licon.15 asks for 0.1 um of NPC around each licon on poly. The
sign-off's DRC (the kit's KLayout deck sky130A_mr.drc and Magic's full rules) does not
hold it, so the project checks it here on the drawn core.
"""

import os

import klayout.db as db

from wrachop import BenchError

POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
ENCLOSURE_UM = 0.1


class LayoutError(BenchError):
    pass


def poly_contact_errors(gds, cell="core"):
    """Each poly contact that NPC encloses by less than ENCLOSURE_UM, as (x1, y1, x2, y2,
    enclosure) in um: the box of the offending edge pair and its distance, or None for a
    contact that reaches outside NPC. A file that can't be read, a missing cell or a cell
    without poly contacts is an error, never an empty list."""
    if not os.path.isfile(gds):
        raise LayoutError(f"no layout file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise LayoutError(f"{gds} cannot be read: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds} has no cell {cell}")

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    contacts = (region(LICON) & region(POLY)).merged()
    if contacts.is_empty():
        raise LayoutError(f"cell {cell} of {gds} has no poly contact")
    npc = region(NPC).merged()
    dbu = layout.dbu
    errors = []
    for shape in (contacts - npc).each():
        box = shape.bbox()
        errors.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu, None))
    for pair in npc.enclosing_check(contacts, int(round(ENCLOSURE_UM / dbu))).each():
        box = pair.bbox()
        errors.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
                       pair.distance() * dbu))
    return sorted(errors, key=lambda error: error[:4])

