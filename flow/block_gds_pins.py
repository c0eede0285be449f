"""Make the block's top-level pins readable by the kit's KLayout LVS deck, and check them.

The deck takes a port from a text label on <layer>/25 over the pin's metal. Some ORFS map files
write block pins on datatype 16 only; labels (and pin shapes) found there are copied to /25 (and /2).
Exits 1 when a port of the netlist has no label on a /25 layer of the top cell (LVS would still
report a match for a missing top pin).
usage: $PYTHON_EXE block_gds_pins.py --gds IN --out OUT --top CELL --ports "a b c"
"""
import argparse
import sys

import klayout.db as db

ap = argparse.ArgumentParser()
ap.add_argument("--gds", required=True)
ap.add_argument("--out", required=True)
ap.add_argument("--top", required=True)
ap.add_argument("--ports", required=True)
a = ap.parse_args()

ly = db.Layout()
ly.read(a.gds)
top = ly.cell(a.top)
if top is None:
    print(f"FAIL gds_pins: no cell {a.top} in {a.gds}")
    sys.exit(2)


def labels(datatype):
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != datatype:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text.string, set()).add(info.layer)
    return out


ports = a.ports.split()
have = labels(25)
copied = []
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    texts = [s.text.dup() for s in top.shapes(li).each() if s.is_text()]
    polys = [s.polygon for s in top.shapes(li).each() if s.is_polygon() or s.is_box() or s.is_path()]
    todo = [t for t in texts if info.layer not in have.get(t.string, set())]
    if not todo:
        continue
    txt = ly.layer(info.layer, 25)
    pin = ly.layer(info.layer, 2)
    for t in todo:
        top.shapes(txt).insert(t)
        copied.append(f"{t.string}@{info.layer}")
    for p in polys:
        top.shapes(pin).insert(p)

ly.write(a.out)
have = labels(25)
missing = [p for p in ports if p not in have]
where = ", ".join(f"{p}:{'/'.join(str(l) for l in sorted(have[p]))}" for p in ports if p in have)
note = f"copied from /16: {' '.join(copied)}" if copied else "nothing on /16 to copy"
if missing:
    print(f"FAIL gds_pins: ports without a /25 label: {' '.join(missing)} ({note})")
    sys.exit(1)
print(f"PASS gds_pins: every port labelled on /25 ({where}); {note}")
