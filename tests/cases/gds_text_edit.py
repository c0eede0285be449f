# A copy of a GDS with its texts edited, for the text gate test (tests/t_18_gds_labels.tcl):
#   $PYTHON_EXE gds_text_edit.py IN OUT EDIT...
# EDIT: add:S:L/D:x:y  a text S on layer L datatype D at (x, y) um, in the top cell
#       move:S:L/D     every text S of the top cell moved to L/D (same place and string)
#       drop:S         every text S of the top cell removed
# Exits 1 when an edit finds no text S to move or drop (the case would test nothing).
import sys

import klayout.db as db

src, dst, edits = sys.argv[1], sys.argv[2], sys.argv[3:]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()


def find(s):
    hits = []
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each(db.Shapes.STexts):
            if sh.text.string == s:
                hits.append((li, sh))
    if not hits:
        print("gds_text_edit: no text %s in %s" % (s, top.name), file=sys.stderr)
        sys.exit(1)
    return hits


for e in edits:
    f = e.split(":")
    if f[0] == "add":
        l, d = map(int, f[2].split("/"))
        t = db.Text(f[1], db.Trans(int(round(float(f[3]) / ly.dbu)), int(round(float(f[4]) / ly.dbu))))
        top.shapes(ly.layer(l, d)).insert(t)
    elif f[0] == "move":
        l, d = map(int, f[2].split("/"))
        for li, sh in find(f[1]):
            t = sh.text.dup()
            top.shapes(li).erase(sh)
            top.shapes(ly.layer(l, d)).insert(t)
    elif f[0] == "drop":
        for li, sh in find(f[1]):
            top.shapes(li).erase(sh)
    else:
        print("gds_text_edit: unknown edit %s" % e, file=sys.stderr)
        sys.exit(2)
ly.write(dst)
