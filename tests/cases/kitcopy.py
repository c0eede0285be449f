# Test input maker: copy one cell of a GDS under a new name, rotated/mirrored, into a new GDS
# (the "copied kit cell" a gate must catch).
# $PYTHON_EXE kitcopy.py -rd src=IN.gds -rd cell=C -rd name=NEW -rd orient=R0|R90|...|MYR90 -rd out=OUT.gds
#                        [-rd nudge=L/D:DX]  move the first shape on layer L/D by DX um in x
import sys
import klayout.db as db

a = dict(sys.argv[i + 1].split("=", 1) for i, w in enumerate(sys.argv) if w == "-rd")
T = {"R0": db.Trans(db.Trans.R0), "R90": db.Trans(db.Trans.R90), "R180": db.Trans(db.Trans.R180),
     "R270": db.Trans(db.Trans.R270), "MX": db.Trans(db.Trans.M0), "MY": db.Trans(db.Trans.M90),
     "MXR90": db.Trans(db.Trans.R90) * db.Trans(db.Trans.M0),
     "MYR90": db.Trans(db.Trans.R90) * db.Trans(db.Trans.M90)}[a["orient"]]
src = db.Layout()
src.read(a["src"])
out = db.Layout()
out.dbu = src.dbu
c = out.create_cell(a["name"])
c.copy_tree(src.cell(a["cell"]))
c.flatten(True)
if "nudge" in a:
    ld, dx = a["nudge"].split(":")
    li = out.layer(*[int(v) for v in ld.split("/")])
    s = next(iter(c.shapes(li).each()))
    s.transform(db.Trans(round(float(dx) / out.dbu), 0))
c.transform(T)
out.write(a["out"])
