# DELIBERATE TEST FAULT GENERATOR (tests/t_12_abut.tcl): writes a COPY of an abutment array made by
# flow/abut.py with faults planted on purpose, for the abutment gate to catch. Never a product input.
#   $PYTHON_EXE abut_plant.py -rd in=ARRAY.gds -rd out=COPY.gds -rd cells=C1,C2 -rd site=0.48
#                             -rd faults=shift_right,shift_left,shift_up,tie_0p25
# Every fault is planted for every cell, each at its own instance, the boxes at least FAR apart:
#   shift_right / shift_left / shift_up: an R0 instance of the cell in row 2 (neighbours on both
#     sides, above and below) moved 0.01 um: its rail contacts and its neighbours' merge into
#     0.16 x 0.17 bars (CntB.a1);
#   tie_0p25 / tie_0p26: a kit-style tie cell in row 5 (MX) over the first R0 instance of the cell
#     in row 4, its contact's near edge 0.25 / 0.26 um from the shared VDD rail centre, straight
#     across from one of the cell's rail contacts: a gap of 0.17 / 0.18 um (Cnt.b is 0.18).
# With shifts, one more instance of row 2 per cell is left as it is (the control), as far from the
# others: in a copy that must fail elsewhere, its box must stay clean.
# Prints one line per box (um): `plant <name> <rule expected inside, or clean> x0 y0 x1 y1`, name
# abut_<cell>_<fault> or abut_<cell>_control. Exit 2 on bad input.
import sys

import klayout.db as db

A = dict(sys.argv[i + 1].split("=", 1) for i, w in enumerate(sys.argv) if w == "-rd")
FAULTS = {"shift_right": ((0.01, 0), "CntB.a1"), "shift_left": ((-0.01, 0), "CntB.a1"),
          "shift_up": ((0, 0.01), "CntB.a1"), "tie_0p25": (0.25, "Cnt.b"), "tie_0p26": (0.26, "clean")}
# On this test's runs every item of a planted fault lay inside its own box (the instance's shapes,
# well overhangs included); 4 um between boxes keeps one fault's items out of another's box.
FAR = 4.0


def die(msg):
    print("abut_plant.py: " + msg, file=sys.stderr)
    sys.exit(2)


for k in ("in", "out", "cells", "site", "faults"):
    if k not in A:
        die("missing -rd %s=..." % k)
faults = A["faults"].split(",")
for f in faults:
    if f not in FAULTS:
        die("unknown fault %s (known: %s)" % (f, ", ".join(FAULTS)))
ly = db.Layout()
try:
    ly.read(A["in"])
except RuntimeError as e:
    die("cannot read %s: %s" % (A["in"], str(e).strip()))
top = ly.top_cell()
um = lambda v: round(v / ly.dbu)  # noqa: E731
SITE = um(float(A["site"]))


def boundary(c):
    for l, d in ((189, 4), (189, 0)):
        li = ly.find_layer(l, d)
        if li is not None and not c.bbox_per_layer(li).empty():
            return c.bbox_per_layer(li)
    die("%s has no prBoundary" % c.name)


def probe_cell(d):
    """1.44 um wide cell holding only a VDD rail, its tie strip, NWell as the kit, and one contact
    (with Activ and Metal1 around it) whose near edge is d um below the VDD rail centre (y = h)."""
    name = "abut_probe_%03d" % round(d * 1000)
    if ly.has_cell(name):
        return ly.cell(name)
    c = ly.create_cell(name)
    h = H * ly.dbu

    def box(layer, x0, y0, x1, y1):
        c.shapes(ly.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    box((189, 4), 0, 0, 1.44, h)
    box((31, 0), -0.24, 1.75, 1.68, h + 0.39)          # NWell as the kit's
    box((1, 0), 0, h - 0.15, 1.44, h + 0.15)           # tie strip
    box((8, 0), 0, h - 0.22, 1.44, h + 0.22)           # VDD rail
    box((6, 0), 0.64, h - d - 0.16, 0.80, h - d)       # the probe contact, a kit tie x position
    box((1, 0), 0.57, h - d - 0.23, 0.87, h)           # Activ enclosure 0.07
    box((8, 0), 0.59, h - d - 0.21, 0.85, h)           # Metal1 enclosure 0.05
    return c


cells = A["cells"].split(",")
# the top's instances as (cell, trans), all written anew at the end (an instance edited in place can
# leave the references to the others stale)
placed = [inst.cell_inst.dup() for inst in top.each_inst()]
H = None
r0 = {}  # cell name -> [(row, x0, index into placed)] of its R0 instances
for k, ci in enumerate(placed):
    c, t = ly.cell(ci.cell_index), ci.trans
    if c.name not in cells or ci.is_complex() or ci.is_regular_array():
        continue
    b = boundary(c).transformed(t)
    H = H or b.height()
    if t.rot == 0 and not t.is_mirror() and b.bottom % H == 0:
        r0.setdefault(c.name, []).append((b.bottom // H, b.left, k))
missing = [c for c in cells if c not in r0]
if missing:
    die("%s holds no R0 instance of %s" % (A["in"], ", ".join(missing)))
taken = []  # boxes of the plants so far


def far(b):
    return all(not b.enlarged(db.Vector(um(FAR), um(FAR))).overlaps(t) for t in taken)


def show(name, expect, b):
    taken.append(b)
    d = b.to_dtype(ly.dbu)
    print("plant %s %s %.3f %.3f %.3f %.3f" % (name, expect, d.left, d.bottom, d.right, d.top))


for c in cells:
    row2 = [k for r, x, k in sorted(r0[c]) if r == 2]
    row4 = [(x, k) for r, x, k in sorted(r0[c]) if r == 4]
    for f in faults:
        if f.startswith("tie"):
            if not row4:
                die("no R0 instance of %s in row 4" % c)
            x4, k = row4[0]
            cell = ly.cell(placed[k].cell_index)
            org = boundary(cell).p1
            cont = db.Region(cell.begin_shapes_rec(ly.layer(6, 0))).merged()
            cont.move(-org.x, -org.y)
            cx = sorted(b.left for b in (p.bbox() for p in cont.each()) if b.center().y == H)
            if not cx:
                die("%s has no contact centred on its VDD rail: nothing for the probe to face" % c)
            px = x4 + cx[0] - um(0.64)  # probe contact straight above the cell's first VDD rail contact
            if px % SITE:
                die("%s VDD rail contact at x=%g is off the kit's positions 0.16+0.48k" % (c, cx[0] * ly.dbu))
            probe = probe_cell(FAULTS[f][0])
            t = db.Trans(db.Trans.M0, px, 6 * H)  # row 5, mirrored as every odd row
            placed.append(db.CellInstArray(probe.cell_index(), t))
            if not far(probe.bbox().transformed(t)):
                die("the %s probe over %s is within %g um of another plant" % (f, c, FAR))
            show("abut_%s_%s" % (c, f), FAULTS[f][1], probe.bbox().transformed(t))
    shifts = [f for f in faults if f.startswith("shift")]
    for f in shifts + (["control"] if shifts else []):
        box = lambda k: placed[k].bbox(ly)  # noqa: E731
        k = next((k for k in row2 if far(box(k))), None)
        if k is None:
            die("no R0 instance of %s in row 2 left %g um from the other plants for %s" % (c, FAR, f))
        b = box(k)
        if f != "control":
            dx, dy = FAULTS[f][0]
            placed[k].trans = db.Trans(um(dx), um(dy)) * placed[k].trans
            b += box(k)
        show("abut_%s_%s" % (c, f), FAULTS[f][1] if f != "control" else "clean", b)
top.clear_insts()
for ci in placed:
    top.insert(ci)
ly.write(A["out"])
