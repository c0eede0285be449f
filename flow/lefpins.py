# Geometry half of flow/lefcheck.tcl: is every LEF pin shape inside the layout's shapes, on the same
# layer, of the net that carries the pin's label? Nets come from KLayout connectivity of the metal
# stack (Metal1..Metal3 and vias); labels are texts on x/25 (and the kit's x/2 pin purpose is not
# used: only drawn metal x/0 counts as the pin's shape).
# $PYTHON_EXE lefpins.py -rd gds=CELL.gds -rd cell=C -rd pins=PINS.json
#   PINS.json: {"PIN": [{"layer": "Metal2", "pts": [x0, y0, x1, y1, ...]}, ...], ...}   (um)
# Prints per shape:  inside PIN LAYER  |  outside PIN LAYER <um2 outside> <bbox of the part outside>
#                    nonet PIN (no label of that name)
import json
import sys
import klayout.db as db

STACK = [("Metal1", (8, 0), (8, 25)), ("Via1", (19, 0), None), ("Metal2", (10, 0), (10, 25)),
         ("Via2", (29, 0), None), ("Metal3", (30, 0), (30, 25))]

a = dict(sys.argv[i + 1].split("=", 1) for i, w in enumerate(sys.argv) if w == "-rd")
ly = db.Layout()
ly.read(a["gds"])
top = ly.cell(a["cell"])
if top is None:
    print("lefpins.py: no cell %s in %s" % (a["cell"], a["gds"]), file=sys.stderr)
    sys.exit(2)
pins = json.load(open(a["pins"]))

l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
lay = {}
prev = None
for name, draw, text in STACK:
    li = ly.find_layer(*draw)
    lay[name] = l2n.make_layer(li if li is not None else ly.layer(*draw), name)
    l2n.connect(lay[name])
    if prev is not None:
        l2n.connect(prev, lay[name])
    if text is not None:
        ti = ly.find_layer(*text)
        if ti is not None:
            t = l2n.make_text_layer(ti, name + "_text")
            l2n.connect(lay[name], t)
    prev = lay[name]
l2n.extract_netlist()
circuit = l2n.netlist().circuit_by_name(top.name)
um = ly.dbu

for pin in sorted(pins):
    net = circuit.net_by_name(pin) if circuit is not None else None
    if net is None:
        print("nonet %s" % pin)
        continue
    for s in pins[pin]:
        if s["layer"] not in lay:
            print("outside %s %s 0 layer-not-in-stack" % (pin, s["layer"]))
            continue
        p = s["pts"]
        pts = [db.Point(round(p[i] / um), round(p[i + 1] / um)) for i in range(0, len(p), 2)]
        shape = db.Region(db.Box(pts[0], pts[1]) if len(pts) == 2 else db.Polygon(pts))
        netshapes = l2n.shapes_of_net(net, lay[s["layer"]], True)
        rest = shape - netshapes
        if rest.is_empty():
            print("inside %s %s" % (pin, s["layer"]))
        else:
            b = rest.bbox()
            print("outside %s %s %.6f %.3f,%.3f,%.3f,%.3f" % (
                pin, s["layer"], rest.area() * um * um, b.left * um, b.bottom * um,
                b.right * um, b.top * um))
