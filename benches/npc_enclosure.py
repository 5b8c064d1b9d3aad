# ============================================================================
# npc_enclosure.py          npc enclosure of poly contacts in a GDS
# ============================================================================
# Neither DRC deck that sign-off runs reports the periphery rule licon.15
# (npc encloses a poly contact by 0.1 um), so it is checked here.

import klayout.db as db

LICON, POLY, NPC = (66, 44), (66, 20), (95, 20)
ENCLOSURE_UM = 0.1


class LayoutError(Exception):
    pass


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def npc_faults(path):
    """Places (x, y in um) where npc encloses a poly contact by less than
    0.1 um or leaves it uncovered."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("cannot read %s: %s" % (path, error)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError("%s has %d top cells, not one" % (path, len(tops)))

    contacts = region(layout, tops[0], LICON) & region(layout, tops[0], POLY)
    if contacts.is_empty():
        raise LayoutError("%s has no poly contact" % path)
    npc = region(layout, tops[0], NPC)

    distance = int(round(ENCLOSURE_UM / layout.dbu))
    short = npc.enclosing_check(contacts, distance, False, db.Metrics.Euclidian)
    bare = contacts - npc
    places = [pair.bbox().center() for pair in short.each()]
    places += [polygon.bbox().center() for polygon in bare.each()]
    return sorted((point.x * layout.dbu, point.y * layout.dbu) for point in places)
