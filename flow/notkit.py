# Not-a-kit-cell check: XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of every cell in our GDS
# against every cell of the kit's sg13g2_stdcell.gds, in all 8 orientations, aligned by bounding-box
# origin (of the three layers together, and of the whole cell). "equal" = all three XORs empty.
# Usage: $PYTHON_EXE notkit.py -rd gds=OURS.gds -rd kit_gds=sg13g2_stdcell.gds
# Prints one line per cell of ours:
#   equal <ours> <kitcell> <orientation> <alignment>    (a copy: the Tcl driver fails on it)
#   nearest <ours> <kitcell> <orientation> <xor_um2> <our_area_um2>   (closest kit cell, information)
import sys
import os
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from rdargs import rd_args  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
DBU = 0.001
ORIENT = {
    "R0": db.Trans(db.Trans.R0), "R90": db.Trans(db.Trans.R90),
    "R180": db.Trans(db.Trans.R180), "R270": db.Trans(db.Trans.R270),
    "MX": db.Trans(db.Trans.M0), "MY": db.Trans(db.Trans.M90),
    "MXR90": db.Trans(db.Trans.R90) * db.Trans(db.Trans.M0),
    "MYR90": db.Trans(db.Trans.R90) * db.Trans(db.Trans.M90),
}


def shapes(path):
    """{cell name: ({layer: merged Region in 1 nm units}, whole-cell bbox)} for every cell."""
    ly = db.Layout()
    ly.read(path)
    scale = db.ICplxTrans(ly.dbu / DBU)
    out = {}
    for c in ly.each_cell():
        regs = {}
        for name, (l, d) in LAYERS.items():
            li = ly.find_layer(l, d)
            r = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
            regs[name] = r.transformed(scale).merged()
        out[c.name] = (regs, c.bbox().transformed(scale))
    return out


def aligned(regs, box, t):
    """regions transformed by t, moved so that box (transformed by t) starts at the origin."""
    b = box.transformed(t)
    m = db.Trans(-b.left, -b.bottom) * t
    return {n: r.transformed(m) for n, r in regs.items()}


def layer_box(regs):
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


A = rd_args(("gds", "kit_gds"), globals())
if "gds" not in A or "kit_gds" not in A:
    print("notkit.py: needs -rd gds=... -rd kit_gds=...", file=sys.stderr)
    sys.exit(2)
ours = shapes(A["gds"])
kit = shapes(A["kit_gds"])
# kit cells normalised once per alignment
kit_norm = {}
for kn, (kr, kb) in kit.items():
    kit_norm[kn] = {"layers": aligned(kr, layer_box(kr), db.Trans()), "cell": aligned(kr, kb, db.Trans())}
for on, (orr, ob) in sorted(ours.items()):
    area = sum(r.area() for r in orr.values()) * DBU * DBU
    best = None
    for oname, t in ORIENT.items():
        mine = {"layers": aligned(orr, layer_box(orr), t), "cell": aligned(orr, ob, t)}
        for kn in sorted(kit_norm):
            for al in ("layers", "cell"):
                x = sum((mine[al][n] ^ kit_norm[kn][al][n]).area() for n in LAYERS) * DBU * DBU
                if x == 0:
                    print("equal %s %s %s %s" % (on, kn, oname, al))
                if best is None or x < best[0]:
                    best = (x, kn, oname)
    print("nearest %s %s %s %.4f %.4f" % (on, best[1], best[2], best[0], area))
