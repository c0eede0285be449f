# Abutment array of the library, built OUTSIDE Magic (see KIT-NOTES "Abutment trap": Magic adds
# bridging pSD when it writes a parent, a P&R tool does not). Streams every cell's own GDS and the
# kit's sg13g2_stdcell.gds into one layout and places them the way a placer would, one block of
# columns per cell, the blocks side by side across the same rows (one DRC run for the library):
#   rows R0/MX alternating, so every VDD and VSS rail between rows is shared;
#   row S (rows 0,1,2,4): inv_1 and dfrbpq_1 on both sides of the cell, kit and cell each in R0
#     and MY, then the cell tiled (three in a row, and every R0/MY pair);
#   row T (row 3): the complement of S: kit cells over and under the cell, the cell over and under
#     kit cells, across the VDD rail (rows 2/3) and the VSS rail (rows 3/4).
# Usage: $PYTHON_EXE abut.py -rd cells=C1,C2 -rd gds=F1,F2 -rd kit_gds=K -rd height=3.78
#        -rd site=0.48 -rd out=ARRAY.gds       builds; prints `top <name>`, `holds <cell> <n>`, coverage
#        $PYTHON_EXE abut.py -rd array=ARRAY.gds   reads an array (or a copy of one) back and prints
#        the same `top` and `holds` lines, so that a checker never hands the deck a file it cannot read.
# Exit 2 on bad input, with a message naming it.
import sys
import os
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from rdargs import rd_args  # noqa: E402

TOP = "abut_array"


def die(msg):
    print("abut.py: " + msg, file=sys.stderr)
    sys.exit(2)


def holds(top):
    """Lines `holds <cell> <n>`: the cells placed in top, each with its instance count."""
    n = {}
    for inst in top.each_inst():
        n[inst.cell.name] = n.get(inst.cell.name, 0) + 1
    return ["holds %s %d" % (c, n[c]) for c in sorted(n)]


A = rd_args(("cells", "gds", "kit_gds", "height", "site", "out", "array"), globals())
if "array" in A:
    if not os.path.isfile(A["array"]):
        die("no array GDS %s" % A["array"])
    ly = db.Layout()
    try:
        ly.read(A["array"])
    except RuntimeError as e:  # a truncated or garbled stream
        die("cannot read array GDS %s: %s" % (A["array"], str(e).strip()))
    tops = [c.name for c in ly.top_cells()]
    if tops != [TOP]:
        die("array GDS %s has top cells %s, not the one %s" % (A["array"], tops, TOP))
    print("top %s" % TOP)
    print("\n".join(holds(ly.cell(TOP))))
    sys.exit(0)

for k in ("cells", "gds", "kit_gds", "height", "site", "out"):
    if k not in A:
        die("missing -rd %s=..." % k)
CELLS, GDS = A["cells"].split(","), A["gds"].split(",")
if len(CELLS) != len(GDS) or len(set(CELLS)) != len(CELLS):
    die("cells %s and gds %s: one GDS per cell, each cell once" % (CELLS, GDS))
DBU = 0.001
H = round(float(A["height"]) / DBU)
SITE = round(float(A["site"]) / DBU)
KIT = ["sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1", "sg13g2_fill_2"]
INV, DFR = "sg13g2_inv_1", "sg13g2_dfrbpq_1"

top_ly = db.Layout()
top_ly.dbu = DBU


def import_cell(path, name):
    """Copy cell `name` (with its subcells) from GDS `path` into top_ly; returns the new cell."""
    src = db.Layout()
    try:
        src.read(path)
    except RuntimeError as e:
        die("cannot read %s: %s" % (path, str(e).strip()))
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


cell = {n: import_cell(A["kit_gds"], n) for n in KIT}
for n, f in zip(CELLS, GDS):
    cell[n] = import_cell(f, n)
W, ORG = {}, {}
for n, c in cell.items():
    bb = boundary(c)
    if bb is None:
        die("%s has no prBoundary (189/4 or 189/0)" % n)
    if bb.height() != H or bb.width() % SITE:
        die("%s boundary %s is not %g high and a whole number of %g sites"
            % (n, bb.to_dtype(DBU), H * DBU, SITE * DBU))
    W[n], ORG[n] = bb.width(), bb.p1


def row_s(U):
    """(name, mirrored in y) left to right. Each group k,U,k',U,k,U',k',U',k puts kit cell k in R0
    and MY on both sides of the cell in R0 and MY (8 pairs per kit cell); the tail tiles the cell."""
    S = []
    for k in (INV, DFR):
        S += [(k, 0), (U, 0), (k, 1), (U, 0), (k, 0), (U, 1), (k, 1), (U, 1), (k, 0)]
    return S + [(U, 0), (U, 0), (U, 0), (U, 1), (U, 0), (U, 1), (U, 1)]


def complement(seq, U):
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


# row r is R0 for even r, MX for odd r; each row is the cells' blocks left to right
ROWS = [[] for _ in range(5)]
for U in CELLS:
    S = row_s(U)
    for r, seq in enumerate([S, S, S, complement(S, U), S]):
        ROWS[r] += seq
top = top_ly.create_cell(TOP)
placed = []  # (row, name, mirror, x0, x1)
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
        top.insert(db.CellInstArray(cell[n].cell_index(), db.Trans(x, 0) * t))
        placed.append((r, n, my, x, x + w))
        x += w
widths = {sum(W[n] for n, m in seq) for seq in ROWS}
if len(widths) != 1:
    die("rows of different widths %s" % sorted(w * DBU for w in widths))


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
print("\n".join(holds(top)))
print("array rows %d, row width %.2f um, instances %d" % (len(ROWS), widths.pop() * DBU, len(placed)))
for U in CELLS:
    print("cell %s %.2f x %.2f um" % (U, W[U] * DBU, H * DBU))
    print("  side pairs: %s" % sorted(p for p in side if U in (p[0].split("/")[0], p[1].split("/")[0])))
    for r in range(len(ROWS) - 1):
        rail = "VDD" if r % 2 == 0 else "VSS"
        pairs = sorted(p for p in neighbours(r, r + 1) if U in p)
        print("  across %s rail rows %d/%d (below, above): %s" % (rail, r, r + 1, pairs))
