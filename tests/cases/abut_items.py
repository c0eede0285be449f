# The items of KLayout report databases (lyrdb) with their places, read as flow/lib/rdb_count.py
# reads them (klayout.rdb), for tests/t_12_abut.tcl to match against the faults it planted:
#   $PYTHON_EXE abut_items.py file.lyrdb [more.lyrdb ...]
# prints one line per item and place: `item <rule> x0 y0 x1 y1` (um, the bounding box of its shapes)
# in the report's top cell. A deep-mode run reports an item of a placed cell in that cell's
# coordinates, with the cell's references into its parent (seen on a probe cell of this test): the
# item is printed once per path up to the top. An item whose cell has no path to the top is printed
# with the place `? ? ? ?` (a test must not take it for an item inside any box).
import sys

import klayout.db as db  # noqa: F401  binds the geometry types the rdb values return
import klayout.rdb as rdb


def places(d, cell_id, seen=()):
    """Transformations from cell cell_id to the report's top cell (none if it has no path)."""
    c = d.cell_by_id(cell_id)
    if c.name() == d.top_cell_name:
        return [db.DCplxTrans()]
    out = []
    for ref in c.each_reference():
        if ref.parent_cell_id not in seen:
            out += [t * ref.trans for t in places(d, ref.parent_cell_id, seen + (cell_id,))]
    return out


def bbox(v):
    for test, get in ((v.is_box, v.box), (v.is_polygon, lambda: v.polygon().bbox()),
                      (v.is_edge_pair, lambda: v.edge_pair().bbox()), (v.is_edge, lambda: v.edge().bbox()),
                      (v.is_path, lambda: v.path().bbox())):
        if test():
            return get()
    return None


for path in sys.argv[1:]:
    d = rdb.ReportDatabase("")
    d.load(path)
    for item in d.each_item():
        rule = d.category_by_id(item.category_id()).name()
        b = db.DBox()
        for v in item.each_value():
            vb = bbox(v)
            if vb is not None:
                b += vb
        ts = places(d, item.cell_id()) if not b.empty() else []
        if not ts:
            print("item %s ? ? ? ?" % rule)
        for t in ts:
            p = b.transformed(t)
            print("item %s %.3f %.3f %.3f %.3f" % (rule, p.left, p.bottom, p.right, p.top))
