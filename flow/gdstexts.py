# Every text of a GDS, for flow/gdstexts.tcl (which judges them): one JSON list on stdout,
# [{"cell": C, "layer": L, "datatype": D, "x": um, "y": um, "text": S}, ...], sorted.
# $PYTHON_EXE gdstexts.py GDS
import json
import sys

import klayout.db as db

if len(sys.argv) != 2:
    print("usage: gdstexts.py GDS", file=sys.stderr)
    sys.exit(2)
ly = db.Layout()
ly.read(sys.argv[1])
out = []
for cell in ly.each_cell():
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each(db.Shapes.STexts):
            t = s.text
            out.append({"cell": cell.name, "layer": info.layer, "datatype": info.datatype,
                        "x": round(t.x * ly.dbu, 4), "y": round(t.y * ly.dbu, 4), "text": t.string})
out.sort(key=lambda d: (d["cell"], d["layer"], d["datatype"], d["text"], d["x"], d["y"]))
print(json.dumps(out))
