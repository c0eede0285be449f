# Net pairs between two extractions of one cell, by connectivity (KLayout's NetlistComparer), for
# flow/xext.tcl:
#   $PYTHON_EXE flow/xext_match.py --cell C --a RECIPE.spice --b KPEX.spice --out pairs.json [--collapse_a 1]
# Both netlists are read with a delegate that turns X cards of sg13_lv_nmos/pmos into MOS4 devices
# and drops C lines (kpex's parasitics). --collapse_a 1: netlist a is a parasitic netlist of Magic
# (pieces NET, NET.t0, NET.n1, ... joined by R lines): every piece is read as its base net NET and
# the R lines are dropped (xext.tcl strips a trailing '#' from every name on its side). Net names
# are never used to match (dont_consider_net_names): the kit register labels only its ports, so
# Magic and kpex name its inner nets differently.
# Writes {"equivalent", "pairs": [[a, b, status]...], "unmatched_a", "unmatched_b"}; exit 0 when
# written (the verdict is xext.tcl's), 2 on a read error.
import argparse, json, sys
import klayout.db as db

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class Reader(db.NetlistSpiceReaderDelegate):
    def __init__(self, collapse):
        super().__init__()
        self.collapse = collapse

    def wants_subcircuit(self, name):
        return name.lower() in MOS

    def translate_net_name(self, name):
        # Magic's unlabelled net a_1_2# is split into a_1_2.t0, a_1_2.n1 ...
        return name.split(".")[0].rstrip("#") if self.collapse else name

    def element(self, circuit, el, name, model, value, nets, params):
        if el == "C" or (el == "R" and self.collapse):
            return True
        if el != "X" or model.lower() not in MOS or len(nets) != 4:
            self.error(f"unexpected element {el}{name} {model} (only {sorted(MOS)} X cards and C lines)")
        nl = circuit.netlist()
        cls = nl.device_class_by_name(model.upper())
        if cls is None:
            cls = db.DeviceClassMOS4Transistor()
            cls.name = model.upper()   # the reader is case-blind: names are upper case
            # W and L must agree to 1 % (they are drawn values; this only helps the matching)
            cls.equal_parameters = db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, 0.01) + \
                db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, 0.01)
            nl.add(cls)
        d = circuit.create_device(cls, name)
        for t, n in zip(("D", "G", "S", "B"), nets):   # SPICE order d g s b
            d.connect_terminal(t, n)
        # X cards carry SI values (w=0.9u -> 9e-7); the MOS4 class wants micrometres
        for p in ("W", "L"):
            d.set_parameter(p, params.get(p, 0.0) * 1e6)
        return True


def read(path, collapse):
    nl = db.Netlist()
    nl.read(path, db.NetlistSpiceReader(Reader(collapse)))
    return nl


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--a", required=True)
    ap.add_argument("--b", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--collapse_a", type=int, default=0)
    o = ap.parse_args()
    try:
        a, b = read(o.a, o.collapse_a), read(o.b, 0)
    except Exception as e:
        print(f"xext_match: cannot read the netlists: {e}")
        return 2
    ca, cb = a.circuit_by_name(o.cell), b.circuit_by_name(o.cell)
    if ca is None or cb is None:
        print(f"xext_match: no subckt {o.cell} in {o.a if ca is None else o.b}")
        return 2
    # kpex makes every labelled inner net a pin of the subckt: keep only the pins both sides have,
    # so that the pin lists do not differ for a reason that has nothing to do with the nets
    common = {p.name() for p in ca.each_pin()} & {p.name() for p in cb.each_pin()}
    for c in (ca, cb):
        for p in [p for p in c.each_pin() if p.name() not in common]:
            c.remove_pin(p.id())
    for nl in (a, b):
        nl.combine_devices()   # parallel fingers (the footer's nine) become one device on both sides
    cmp = db.NetlistComparer()
    cmp.dont_consider_net_names = True
    xref = db.NetlistCrossReference()
    eq = cmp.compare(a, b, xref)
    st = {db.NetlistCrossReference.Match: "match", db.NetlistCrossReference.MatchWithWarning: "ambiguous",
          db.NetlistCrossReference.Mismatch: "mismatch", db.NetlistCrossReference.NoMatch: "nomatch",
          db.NetlistCrossReference.Skipped: "skipped"}
    pairs, ua, ub = [], [], []
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            na, nb, s = np.first(), np.second(), st.get(np.status(), "none")
            if na is not None and nb is not None:
                pairs.append([na.name, nb.name, s])
            elif na is not None:
                ua.append(na.name)
            elif nb is not None:
                ub.append(nb.name)
    with open(o.out, "w") as f:
        json.dump({"equivalent": eq, "pairs": pairs, "unmatched_a": ua, "unmatched_b": ub,
                   "devices_a": len(list(ca.each_device())),
                   "devices_b": len(list(cb.each_device()))}, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
