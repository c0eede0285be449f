# Abutment array for one cell, built OUTSIDE Magic (see KIT-NOTES "Abutment trap": Magic adds
# bridging pSD when it writes a parent, a P&R tool does not). Streams the cell's own GDS and the
# kit's sg13g2_stdcell.gds into one layout and places them the way a placer would:
#   rows R0/MX alternating, so every VDD and VSS rail between rows is shared;
#   row S (rows 0,1,2,4): inv_1 and dfrbpq_1 on both sides of the cell, kit and cell each in R0
#     and MY, then the cell tiled (three in a row, and every R0/MY pair);
#   row T (row 3): the complement of S: kit cells over and under the cell, the cell over and under
#     kit cells, across the VDD rail (rows 2/3) and the VSS rail (rows 3/4).
# Usage: $PYTHON_EXE abut.py -rd cell=C -rd gds=F -rd kit_gds=K -rd height=3.78 -rd site=0.48
#        -rd out=ARRAY.gds [-rd shift_x=0 -rd shift_y=0]   (shift: move one cell instance, um)
#        [-rd probe=D]  adds row 5 (MX) with a probe cell over a cell of row 4: an n-tie contact whose
#        near edge is D um from the shared VDD rail centre, straight across from one of the cell's
#        rail contacts (centred on the rail, the kit's way): gap D - 0.08 (Cnt.b 0.18 <=> D >= 0.26).
# Prints `top <name>` and a coverage summary; exit 2 on bad input.
import sys
import os
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from rdargs import rd_args  # noqa: E402


def die(msg):
    print("abut.py: " + msg, file=sys.stderr)
    sys.exit(2)


A = rd_args(("cell", "gds", "kit_gds", "height", "site", "out", "shift_x", "shift_y", "probe"), globals())
for k in ("cell", "gds", "kit_gds", "height", "site", "out"):
    if k not in A:
        die("missing -rd %s=..." % k)
DBU = 0.001
H = round(float(A["height"]) / DBU)
SITE = round(float(A["site"]) / DBU)
SHIFT = (round(float(A.get("shift_x", 0)) / DBU), round(float(A.get("shift_y", 0)) / DBU))
PROBE = round(float(A.get("probe", 0)) / DBU)
KIT = ["sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1", "sg13g2_fill_2"]

top_ly = db.Layout()
top_ly.dbu = DBU


def import_cell(path, name):
    """Copy cell `name` (with its subcells) from GDS `path` into top_ly; returns the new cell."""
    src = db.Layout()
    src.read(path)
    if not src.has_cell(name):
        die("%s holds no cell %s" % (path, name))
    if top_ly.has_cell(name):
        die("cell name %s used twice" % name)
    c = top_ly.create_cell(name)
    c.copy_tree(src.cell(name))  # rescales if the file's dbu differs
    return c


def boundary(c):
    """prBoundary box: Magic and the kit write 189/4, the KLayout decks read 189/0."""
    for l, d in ((189, 4), (189, 0)):
        li = top_ly.find_layer(l, d)
        if li is not None and not c.bbox_per_layer(li).empty():
            return c.bbox_per_layer(li)
    return None


ours = import_cell(A["gds"], A["cell"])
kit = {n: import_cell(A["kit_gds"], n) for n in KIT}
bb = boundary(ours)
if bb is None:
    die("%s has no prBoundary (189/4 or 189/0)" % A["cell"])
if bb.height() != H or bb.width() % SITE:
    die("%s boundary %s is not %g high and a whole number of %g sites"
        % (A["cell"], bb.to_dtype(DBU), H * DBU, SITE * DBU))
W = {A["cell"]: bb.width()}
ORG = {A["cell"]: bb.p1}
for n, c in kit.items():
    kb = boundary(c)
    W[n], ORG[n] = kb.width(), kb.p1

U, INV, DFR = A["cell"], "sg13g2_inv_1", "sg13g2_dfrbpq_1"
# (name, mirrored in y) left to right. Each group k,U,k',U,k,U',k',U',k puts kit cell k in R0 and MY
# on both sides of the cell in R0 and MY (8 pairs per kit cell); the tail tiles the cell.
S = []
for k in (INV, DFR):
    S += [(k, 0), (U, 0), (k, 1), (U, 0), (k, 0), (U, 1), (k, 1), (U, 1), (k, 0)]
S += [(U, 0), (U, 0), (U, 0), (U, 1), (U, 0), (U, 1), (U, 1)]


def complement(seq):
    """Same x extent as seq; kit cells where seq has the cell, the cell where seq has kit cells."""
    out, x = [], 0
    runs = []  # (is_ours, x0, x1) of maximal runs
    for n, m in seq:
        o = n == U
        if runs and runs[-1][0] == o:
            runs[-1][2] = x + W[n]
        else:
            runs.append([o, x, x + W[n]])
        x += W[n]
    for o, x0, x1 in runs:
        sites = (x1 - x0) // SITE
        fill = []
        if o:  # kit cells over the cell: dfrbpq where it fits, then inv_1, alternating R0/MY
            m = 0
            while sites * SITE >= W[DFR]:
                fill.append((DFR, m)); sites -= W[DFR] // SITE; m ^= 1
            while sites * SITE >= W[INV]:
                fill.append((INV, m)); sites -= W[INV] // SITE; m ^= 1
        else:  # the cell over kit cells
            m = 0
            while sites * SITE >= W[U]:
                fill.append((U, m)); sites -= W[U] // SITE; m ^= 1
        while sites >= 2:
            fill.append(("sg13g2_fill_2", 0)); sites -= 2
        if sites:
            fill.append(("sg13g2_fill_1", 0))
        out += fill
    return out


T = complement(S)
ROWS = [S, S, S, T, S]  # row r is R0 for even r, MX for odd r


def probe_cell(d):
    """1.44 um wide cell holding only a VDD rail, its tie strip, NWell as the kit, and one contact
    (with Activ and Metal1 around it) whose near edge is d dbu below the VDD rail centre."""
    c = top_ly.create_cell("abut_probe")
    box = lambda layer, x0, y0, x1, y1: c.shapes(top_ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
    box((189, 4), 0, 0, 1440, H)
    box((31, 0), -240, 1750, 1680, H + 390)   # NWell as the kit's
    box((1, 0), 0, H - 150, 1440, H + 150)    # tie strip
    box((8, 0), 0, H - 220, 1440, H + 220)    # VDD rail
    box((6, 0), 640, H - d - 160, 800, H - d)  # the probe contact, a kit tie x position
    box((1, 0), 570, H - d - 230, 870, H)     # Activ enclosure 0.07
    box((8, 0), 590, H - d - 210, 850, H)    # Metal1 enclosure 0.05
    return c


def rail_contacts(c, y):
    """x0 of contacts centred on the line y (cell coordinates relative to the boundary origin)."""
    r = db.Region(c.begin_shapes_rec(top_ly.layer(6, 0))).merged()
    r.move(-ORG[U].x, -ORG[U].y)
    return sorted(b.left for b in (p.bbox() for p in r.each()) if b.center().y == y)


if PROBE:
    kit["abut_probe"] = probe_cell(PROBE)
    W["abut_probe"], ORG["abut_probe"] = 1440, db.Point(0, 0)
    cx = rail_contacts(ours, H)
    if not cx:
        die("%s has no contact centred on its VDD rail: nothing for the probe to face" % U)
    x4 = 0  # the first R0 cell of row 4 (an S row)
    for n, my in S:
        if n == U and not my:
            break
        x4 += W[n]
    px = x4 + cx[0] - 640  # probe contact straight above the cell's first VDD rail contact
    if px % SITE:
        die("%s VDD rail contact at x=%g is off the kit's positions 0.16+0.48k" % (U, cx[0] * DBU))
    ROWS.append([("sg13g2_fill_1", 0)] * (px // SITE) + [("abut_probe", 0)])
top = top_ly.create_cell("abut_" + U)
placed = []  # (row, name, mirror, x0, x1)
shifted = None
for r, seq in enumerate(ROWS):
    x = 0
    for n, my in seq:
        w = W[n]
        # cell coords relative to its boundary origin; MY about the cell's own centre line
        t = db.Trans(-ORG[n].x, -ORG[n].y)
        if my:
            t = db.Trans(db.Trans.M90, w, 0) * t
        if r % 2:
            t = db.Trans(db.Trans.M0, 0, (r + 1) * H) * t
        else:
            t = db.Trans(0, r * H) * t
        t = db.Trans(x, 0) * t
        # the damage option moves the first cell of row 2: inv_1 left and right, inv_1 above (row 3)
        if n == U and r == 2 and shifted is None and SHIFT != (0, 0):
            t = db.Trans(SHIFT[0], SHIFT[1]) * t
            shifted = (r, x)
        inst = (kit[n] if n in kit else ours).cell_index()
        top.insert(db.CellInstArray(inst, t))
        placed.append((r, n, my, x, x + w))
        x += w


def neighbours(r0, r1):
    """pairs (below, above) of overlapping cells in rows r0 < r1 = r0 + 1."""
    out = set()
    for a in placed:
        if a[0] != r0:
            continue
        for b in placed:
            if b[0] == r1 and b[3] < a[4] and a[3] < b[4]:
                out.add((a[1], b[1]))
    return out


side = set()
for i in range(len(placed) - 1):
    a, b = placed[i], placed[i + 1]
    if a[0] == b[0]:
        side.add(("%s%s" % (a[1], "/MY" if a[2] else ""), "%s%s" % (b[1], "/MY" if b[2] else "")))
top_ly.write(A["out"])
print("top %s" % top.name)
print("cell %s %.2f x %.2f um, rows %d, row width %.2f um, instances %d"
      % (U, W[U] * DBU, H * DBU, len(ROWS), sum(W[n] for n, m in S) * DBU, len(placed)))
print("side pairs with %s: %s" % (U, sorted(p for p in side if U in p[0] or U in p[1])))
for r in range(len(ROWS) - 1):
    rail = "VDD" if r % 2 == 0 else "VSS"
    pairs = sorted(p for p in neighbours(r, r + 1) if U in p)
    print("across %s rail rows %d/%d (below, above): %s" % (rail, r, r + 1, pairs))
if PROBE:
    print("probe contact %.3f um from the VDD rail centre at x %.2f (row 5 over row 4)"
          % (PROBE * DBU, (px + 640) * DBU))
if SHIFT != (0, 0):
    print("shifted the cell at row %d x %.2f by (%.3f, %.3f) um" % (shifted[0], shifted[1] * DBU,
                                                                  SHIFT[0] * DBU, SHIFT[1] * DBU))
