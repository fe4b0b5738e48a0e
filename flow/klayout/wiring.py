"""The wiring of a layout as nets: the kit's metal stack and its cuts, with no devices.

Used where the kit's LVS says nothing (a cell without devices, flow/lvs.py) and by the damage
suite (flow/klayout/damage.py) to tell whether a cut really splits a node. Layers come from
the kit's layer map (libs.tech/klayout/tech/sg13g2.map), never typed here. Works with the
`klayout.db` module and inside KLayout (`pya`).
"""
import os
import xml.etree.ElementTree as ET

try:
    import pya as kdb  # inside klayout -zz
except ImportError:
    import klayout.db as kdb

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class WiringError(Exception):
    pass


def kit_dir():
    return os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")


def kit_layers(kit=None):
    """({name: (layer, datatype)} of the stack's drawn layers, {metal: text layer}) from the map."""
    path = os.path.join(kit or kit_dir(), "tech", "sg13g2.map")
    if not os.path.isfile(path):
        raise WiringError(f"the kit's layer map {path} is missing (PDK_ROOT?)")
    drawn, text = {}, {}
    for line in open(path):
        t = line.split()
        if len(t) != 4 or t[0].startswith("#"):
            continue
        name, purpose, layer, dt = t[0], t[1], int(t[2]), int(t[3])
        if name == "NAME" and purpose.endswith("/PIN"):
            text[purpose.split("/")[0]] = (layer, dt)
        elif "NET" in purpose.split(",") or purpose == "VIA":
            drawn.setdefault(name, (layer, dt))
    missing = [n for n in STACK if n not in drawn]
    if missing:
        raise WiringError(f"the kit's layer map has no {', '.join(missing)}")
    return {n: drawn[n] for n in STACK}, text


def drawing_layers(names, kit=None):
    """{name: (layer, datatype)} of NAME.drawing in the kit's layer properties (sg13g2.lyp):
    the layers the map file does not list (Activ, GatPoly, Cont ...)."""
    lyp = os.path.join(kit or kit_dir(), "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise WiringError(f"no layer properties file {lyp}")
    found = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src or not name.endswith(".drawing") or name[:-8] not in names:
            continue
        lay, _, dt = src.strip().partition("/")
        try:
            found[name[:-8]] = (int(lay), int(dt.split("@")[0]))
        except ValueError:
            raise WiringError(f"{lyp}: cannot read the source {src!r} of {name}")
    missing = [n for n in names if n not in found]
    if missing:
        raise WiringError(f"{lyp} names no {', '.join(m + '.drawing' for m in missing)}")
    return found


class Wiring:
    """Nets of one cell's metal stack (flattened); pin texts probed on their own metal."""

    def __init__(self, layout, cell, kit=None):
        self.layout, self.cell = layout, cell
        self.drawn, self.text = kit_layers(kit)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in STACK:
            li = layout.find_layer(*self.drawn[name])
            self.regions[name] = self.l2n.make_layer(li, name) if li is not None else self.l2n.make_layer(name)
            self.l2n.connect(self.regions[name])
        for i in range(0, len(STACK) - 2, 2):
            lower, cut, upper = STACK[i], STACK[i + 1], STACK[i + 2]
            self.l2n.connect(self.regions[lower], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def net_count(self):
        """Nets holding any metal."""
        return sum(1 for _ in self.circuit.each_net()) if self.circuit is not None else 0

    def labels(self):
        """[(text, metal, net cluster id or None)] for every pin text of the top cell."""
        out = []
        for metal, ld in sorted(self.text.items()):
            li = self.layout.find_layer(*ld)
            if li is None or metal not in self.regions:
                continue
            for s in self.cell.shapes(li).each():
                if s.is_text():
                    net = self.l2n.probe_net(self.regions[metal], s.text.trans.disp.to_dtype(self.layout.dbu))
                    out.append((s.text_string, metal, net.cluster_id if net is not None else None))
        return sorted(out, key=lambda t: (t[0], t[1], -1 if t[2] is None else t[2]))

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit is not None else []

    def terminal_groups(self):
        """How many groups of device terminals the wiring joins. A terminal is a diffusion or
        poly island under contacts, or an emitter window: a cut that raises this count
        separates devices; one that only leaves a wire dangling does not."""
        ly, cell = self.layout, self.cell
        dev = drawing_layers(["Cont", "Activ", "GatPoly", "EmWind"])
        reg = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*ld))) for n, ld in dev.items()}
        islands = (reg["Activ"] + reg["GatPoly"]).merged().interacting(reg["Cont"])
        windows = reg["EmWind"].merged()
        index = {}
        for p in list(islands.each()) + list(windows.each()):
            index.setdefault(str(p), len(index))
        parent = list(range(len(index)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for net in self.nets():
            m1 = self.shapes(net, "Metal1")
            if m1.is_empty():
                continue
            hit = list(islands.interacting(reg["Cont"].interacting(m1)).each()) + list(windows.interacting(m1).each())
            ids = sorted({index[str(p)] for p in hit})
            for i in ids[1:]:
                parent[find(i)] = find(ids[0])
        return len({find(i) for i in range(len(index))})

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True)


def pin_problems(layout, cell, pins, ignore=("sub!",), kit=None):
    """What the wiring says about the pins: each of `pins` the label of exactly one net, no net
    carrying two pin names, no label that is not a pin, no label in the air."""
    w = Wiring(layout, cell, kit)
    nets_of, names_on = {}, {}
    for name, _metal, key in w.labels():
        nets_of.setdefault(name, set()).add(key)
        if key is not None:
            names_on.setdefault(key, set()).add(name)
    problems = []
    for names in sorted(sorted(n) for n in names_on.values()):
        if len(names) > 1:
            problems.append(f"one net carries the pins {', '.join(names)} (a short)")
    wanted = {p for p in pins if p.lower() not in ignore}
    for p in sorted(wanted):
        nets = nets_of.get(p, set())
        if not nets - {None}:
            problems.append(f"pin {p} is no labelled net of the layout")
        elif None in nets:
            problems.append(f"a label {p} sits on no metal")
        elif len(nets) > 1:
            problems.append(f"pin {p} labels {len(nets)} separate nets (an open)")
    for n in sorted(set(nets_of) - wanted):
        problems.append(f"layout label {n} is no pin of the schematic")
    return problems
