from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

from evrac import tech
from evrac.macromodel.common import ROOT

DEFAULT_GDS = ROOT / "build" / "gds" / "ev_scr_qn_dh.gds"
CELL = "ev_scr_qn_dh"

# layers that every count needs; without SalBlock there is no ballast
NEEDED = ("Activ", "GatPoly", "Cont", "NWell", "pSD", "Metal1")


def load(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise tech.EvracError(f"gds: {path} is missing, allowed: a GDS of {CELL}, such as the one make cells writes")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise tech.EvracError(f"cell: '{cell}' is not in {path}, allowed: {names}")
    regions = {}
    for name in NEEDED + ("SalBlock",):
        index = layout.find_layer(*tech.layer(name))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty() and name in NEEDED:
            raise tech.EvracError(f"layer: {name} has no shapes in {cell} of {path}, allowed: a layout with "
                                  f"{', '.join(NEEDED)} drawn")
        regions[name] = region.merged()
    return regions, layout.dbu


def rails_of(metal):
    """The full-width Metal1 stripes, lowest first."""
    extent = metal.bbox()
    whole = db.Region(extent)
    gaps = (whole - metal).extents()
    bands = gaps.sized(extent.width(), 0, 2) & whole
    return sorted((whole - bands).each(), key=lambda polygon: polygon.bbox().center().y)


def middle(box):
    return (box.bottom + box.top) / 2


def blocked(region):
    return 0 if region.is_empty() else region.bbox().height()


def box_of(region, name, cell):
    if region.is_empty():
        raise tech.EvracError(f"layout: no {name} found in {cell}, allowed: an SCR of {CELL}'s layers")
    return region.bbox()


def counted(gds=DEFAULT_GDS, cell=CELL):
    """The figures of ev_scr_qn_dh.drawn(), counted from the layers of a built GDS."""
    regions, dbu = load(gds, cell)
    activ, cont, nwell, psd, salblock = (regions[name] for name in ("Activ", "Cont", "NWell", "pSD", "SalBlock"))

    def um(value):
        return tech.snap(value * dbu)

    # rails and the lower half
    rails = rails_of(regions["Metal1"])
    if len(rails) != 3:
        raise tech.EvracError(f"rails: {len(rails)} full-width Metal1 stripes in {cell}, allowed: three, VSS, VDD and VSS")
    vss, vdd = rails[0].bbox(), rails[1].bbox()
    centre = vdd.center().y
    extent = activ.bbox() + nwell.bbox() + regions["Metal1"].bbox()
    lower = db.Region(db.Box(extent.left, extent.bottom, extent.right, centre))

    # gates, one per half
    gates = sorted((regions["GatPoly"] & activ).each(), key=lambda polygon: polygon.bbox().bottom)
    halves = [sum(1 for gate in gates if (gate.bbox().center().y < centre) == below) for below in (True, False)]
    if halves != [1, 1]:
        raise tech.EvracError(f"gates: {len(gates)} of GatPoly over Activ in {cell}, {halves[0]} below the VDD rail and "
                              f"{halves[1]} above, allowed: two, one in each half")
    gate = gates[0].bbox()

    # taps under the rails, device Activ between them
    taps = activ.overlapping(db.Region(rails[0]) + db.Region(rails[1]))
    device = (activ - taps) & lower
    ptap = box_of(taps.overlapping(db.Region(rails[0])), "Activ under the lower VSS rail", cell)
    well_tie = box_of(taps.overlapping(db.Region(rails[1])) - psd, "N+ Activ under the VDD rail", cell)

    # cathode and inserted N+ on either side of the gate, anode in the well
    n_plus = device - psd - nwell
    cathode = n_plus & db.Region(db.Box(extent.left, extent.bottom, extent.right, gate.bottom))
    inserted = n_plus & db.Region(db.Box(extent.left, gate.top, extent.right, centre))
    anode = device & psd & nwell
    cathode_box = box_of(cathode, "N+ Activ below the lower gate", cell)
    inserted_box = box_of(inserted, "N+ Activ above the lower gate", cell)
    anode_box = box_of(anode, "P+ Activ in the NWell", cell)
    gate_column = db.Region(db.Box(gate.left, extent.bottom, gate.right, centre))
    well_box = box_of(nwell & lower & gate_column, "NWell over the lower gate", cell)

    # contacts of each region
    cathode_cuts, inserted_cuts, anode_cuts = (cont.inside(region) for region in (cathode, inserted, anode))
    cathode_row = box_of(cathode_cuts, "Cont on the cathode", cell)
    inserted_row = box_of(inserted_cuts, "Cont on the inserted N+", cell)
    anode_rows = box_of(anode_cuts, "Cont on the anode", cell)

    # salicide blocked over Activ
    cathode_ballast, anode_ballast = (blocked(salblock & region) for region in (cathode, anode))

    return {
        "width": um(gate.width()),
        "halves": len(gates),
        "cathode": (um(cathode_box.bottom), um(cathode_box.top)),
        "gate_l": um(gate.height()),
        "inserted": (um(inserted_box.bottom), um(inserted_box.top)),
        "nwell_low": um(well_box.bottom),
        "anode": (um(anode_box.bottom), um(anode_box.top)),
        "well_tie_low": um(well_tie.bottom),
        "ptap1_high": um(ptap.top),
        "anode_contacts": anode_cuts.count(),
        "cathode_contacts": cathode_cuts.count(),
        "inserted_contacts": inserted_cuts.count(),
        "anode_reach": um(anode_rows.bottom - anode_box.bottom - anode_ballast),
        "cathode_reach": um(cathode_box.top - cathode_row.top - cathode_ballast),
        "inserted_reach": um(inserted_row.bottom - inserted_box.bottom),
        "anode_ballast": um(anode_ballast),
        "cathode_ballast": um(cathode_ballast),
        "anode_metal": um(vdd.bottom - middle(anode_rows)),
        "cathode_metal": um(middle(cathode_row) - vss.top),
        "inserted_metal": um(vdd.bottom - middle(inserted_row)),
    }
