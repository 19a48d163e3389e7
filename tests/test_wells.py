"""The wells file that `make gds` writes (layout/wells.py) against the GDS that it was written from, and the
benches that read it.

The GDS is read with KLayout's own connectivity, apart from the texts that the drawing leaves for
layout/wells.py: each merged NWell polygon is a conductor, tied through its ntaps (Activ in NWell outside
pSD) and the metal stack to the ports' labels. Every well that is not on vdd must stand in the table with
its area and perimeter, wells on one net under one name and wells on two nets under two, and a well on a
labelled port under that port's name. Skipped until `make gds` has run (make test runs it first).
"""

import re
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tia_core.gds"
TABLE = GDS.parent / "tia_core.wells"
NETLIST = GDS.parent / "tia_core_wells.sp"
PORTS = {"vdd", "vss", "in", "vref", "out", "fb", "ibn", "hold", "run", "g4", "g3", "g2", "g1", "g0"}
# each drawn cell with wells off vdd: (cell, its port labels)
MACRO_PORTS = {"vdd", "vss", "in", "vref", "out", "pd", "g4", "g3", "g2", "g1", "g0"}
CELLS = [("tia_core", PORTS), ("bias", {"vdd", "vss", "pd", "ibn", "hold", "run"}), ("baltrim", MACRO_PORTS)]

# conductors from the well up: (name, layer), each joined to the next by the cut between them
STACK = [("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
         ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
         ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))]
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}



def paths(cell):
    folder = GDS.parent
    return folder / f"{cell}.gds", folder / f"{cell}.wells", folder / f"{cell}_wells.sp"


@pytest.fixture
def drawn():
    """The drawn cells and their wells files; a test that needs them fails without them (make test draws
    first)."""
    missing = [path.name for cell, _ in CELLS for path in paths(cell) if not path.exists()]
    assert not missing, f"build/gds/ lacks {', '.join(missing)}: run make gds"


needs_gds = pytest.mark.usefixtures("drawn")


def read_table(path):
    rows = []
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        net, schematic, area, perimeter = line.split()
        rows.append((net, schematic, float(area), float(perimeter)))
    return rows


def wells_by_net(path):
    """{net: [(area um2, perimeter um)]} of the merged NWell polygons of the GDS, each net named by its
    port label (or '?k' where none), from KLayout's connectivity on the flattened layout."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    # the ports are the top cell's labels; the regions' own labels and the PCells' texts name nothing here
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for ld in LABELS.values():
                k = layout.find_layer(*ld)
                if k is not None:
                    cell.shapes(k).clear()
            for k in layout.layer_indexes():
                for shape in [s for s in cell.shapes(k).each() if s.is_text()]:
                    cell.shapes(k).erase(shape)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    index = lambda ld: layout.find_layer(*ld)  # noqa: E731
    nwell = l2n.make_layer(index((31, 0)), "nwell")
    activ = l2n.make_layer(index((1, 0)), "activ")
    psd = l2n.make_layer(index((14, 0)), "psd")
    ntap = (activ & nwell) - psd
    l2n.register(ntap, "ntap")
    layers = {}
    for name, ld in STACK:
        k = index(ld)
        layers[name] = l2n.make_layer(k, name) if k is not None else None
    l2n.connect(nwell)
    l2n.connect(ntap)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, layers["Cont"])
    previous = layers["Cont"]
    for name, _ in STACK:
        layer = layers[name]
        if layer is None:
            continue
        l2n.connect(layer)
        if layer is not previous:
            l2n.connect(previous, layer)
        previous = layer
    for metal, ld in LABELS.items():
        k = index(ld)
        if k is not None and layers[metal] is not None:
            text = l2n.make_text_layer(k, metal + "_label")
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    dbu = layout.dbu
    found, unnamed = {}, 0
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, nwell, True).merged()
        if shapes.is_empty():
            continue
        name = net.name
        if not name:
            unnamed += 1
            name = f"?{unnamed}"
        found[name] = sorted((p.area() * dbu * dbu, p.perimeter() * dbu) for p in shapes.each())
    return found


@needs_gds
@pytest.mark.parametrize("cell,ports", CELLS)
def test_table_holds_every_well_off_vdd(cell, ports):
    gds_path, table_path, _ = paths(cell)
    rows = read_table(table_path)
    assert rows, "the wells table is empty"
    found = wells_by_net(gds_path)
    assert "vdd" in found, "no well on vdd: the connectivity did not reach the vdd label"
    gds = {net: sizes for net, sizes in found.items() if net != "vdd"}
    table = {}
    for net, _, area, perimeter in rows:
        table.setdefault(net, []).append((area, perimeter))
    # the same wells, grouped the same way
    as_sizes = lambda groups: sorted(tuple(sorted(v)) for v in groups.values())  # noqa: E731
    gds_groups, table_groups = as_sizes(gds), as_sizes(table)
    assert len(gds_groups) == len(table_groups), f"GDS nets {sorted(gds)} against table nets {sorted(table)}"
    for g, t in zip(gds_groups, table_groups):
        assert len(g) == len(t)
        for (ga, gp), (ta, tp) in zip(g, t):
            assert ta == pytest.approx(ga, abs=1e-3) and tp == pytest.approx(gp, abs=1e-3)
    # a labelled net keeps its port's name; an unlabelled one is no port's
    for net, sizes in gds.items():
        key = lambda v: sorted((round(a, 2), round(p, 2)) for a, p in v)  # noqa: E731
        names = {n for n, v in table.items() if key(v) == key(sizes)}
        if net.startswith("?"):
            assert names and not names & ports, f"a well on an inner net stands in the table as {names}"
        else:
            assert net in names, f"the well on port {net} stands in the table as {names}"


@needs_gds
@pytest.mark.parametrize("cell", [cell for cell, _ in CELLS])
def test_subcircuit_matches_table(cell):
    _, table_path, netlist_path = paths(cell)
    rows = read_table(table_path)
    text = netlist_path.read_text()
    assert "Generated by layout/wells.py" in text
    head = re.search(rf"^\.subckt {cell}_wells (.*)$", text, re.M)
    assert head, f"no .subckt {cell}_wells line"
    assert head.group(1).split() == ["sub"] + list(dict.fromkeys(r[0] for r in rows))
    diodes = re.findall(r"^x\S+ (\S+) sub ddnwpsub ab=(\S+)e-12 pb=(\S+)e-6$", text, re.M)
    assert [(n, float(a), float(p)) for n, a, p in diodes] == [(r[0], r[2], r[3]) for r in rows]


@needs_gds
def test_every_copy_of_the_core_in_a_deck_has_its_wells():
    """Each plain deck on tia_core alone (signoff/tia_core.toml's) includes the core's wells file and
    instantiates tia_core_wells once for each copy of the core, on that copy's nets: the substrate, then
    each well net of the table, inner nets by the copy's path and the schematic's name (xc.x4.c0, which the
    sign-off tool maps to the extraction's), ports by the deck's net."""
    rows = read_table(TABLE)
    schematic = list(dict.fromkeys(r[1] for r in rows))
    checked = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = joined_lines(deck.read_text())
        cores = {w[0]: w for w in lines if w[0].lower().startswith("x") and w[-1] == "tia_core"}
        if not cores:
            continue
        assert ".include ../build/gds/tia_core_wells.sp" in deck.read_text(), f"{deck.name}: no wells file"
        wells = [w for w in lines if w[0].lower().startswith("x") and w[-1] == "tia_core_wells"]
        assert len(wells) == len(cores), f"{deck.name}: {len(cores)} copies of the core, {len(wells)} of its wells"
        order = list(re.search(r"^\.subckt tia_core (.*)$", (ROOT / "spice" / "tia_core.sp").read_text(), re.M)
                     .group(1).split())
        for w in wells:
            owners = [core for core, line in cores.items()
                      if w[2:-1] == [dict(zip(order, line[1:-1])).get(net, f"{core}.{net}") for net in schematic]]
            assert len(owners) == 1, f"{deck.name}: {w[0]} is not on one copy's nets: {w[2:-1]}"
            checked += 1
    assert checked >= 1


def joined_lines(text):
    """A deck's element lines, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        elif line and line[0] not in "*.":
            lines.append(line.split())
    return lines


@needs_gds
def test_every_copy_of_the_drawn_macro_in_a_deck_has_its_wells():
    """Each plain deck on the macro (the listed cell of signoff/baltrim.toml and signoff/macro.toml)
    includes the macro's wells file and instantiates baltrim_wells once for each copy of baltrim: the
    substrate, then each well net of baltrim.wells, inner nets by the copy's path and the schematic's name
    (x1.xc.n1, which the sign-off tool maps to the whole extraction's x1.xc_n1), a macro port by the deck's
    net on that port."""
    _, table_path, _ = paths("baltrim")
    rows = read_table(table_path)
    nets = list(dict.fromkeys(r[1] for r in rows))
    order = list(re.search(r"^\.subckt baltrim (.*)$", (ROOT / "spice" / "baltrim.sp").read_text(), re.M)
                 .group(1).split())
    checked = 0
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        lines = joined_lines(text)
        copies = {w[0]: dict(zip(order, w[1:-1])) for w in lines if w[0].lower().startswith("x") and w[-1] == "baltrim"}
        if not copies:
            continue
        assert ".include ../build/gds/baltrim_wells.sp" in text, f"{deck.name}: no wells file"
        wells = [w for w in lines if w[0].lower().startswith("x") and w[-1] == "baltrim_wells"]
        assert len(wells) == len(copies), f"{deck.name}: {len(copies)} macros, {len(wells)} of their wells"
        for w in wells:
            nodes = w[1:-1]
            assert len(nodes) == 1 + len(nets), f"{deck.name}: {w[0]} has {len(nodes)} nodes"
            owners = [copy for copy, ports in copies.items()
                      if nodes[1:] == [ports[net] if net in ports else f"{copy}.{net}" for net in nets]]
            assert len(owners) == 1, f"{deck.name}: {w[0]} is not on one copy's nets: {nodes[1:]}"
            checked += 1
    assert checked >= 17     # 17 copies in 11 decks
