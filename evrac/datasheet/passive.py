from evrac import rst
from evrac.datasheet.figures import corner_word, number, shown
from evrac.datasheet.leakage import KIT_DECAP, VOLTS

TAP = "ev_tap_dh"
GUARD = "ev_guard_dh"
DECAP = "ev_decap_dh"
PASSIVE = (TAP, GUARD, DECAP)
SITE_UM = 0.48

WORDS = {
    TAP: "ev_tap_dh ties the NWell to VDD and the substrate to VSS with ntap1 and ptap1 strips under the rails of "
         "both rows. It holds no device, so its schematic is empty and LVS compares its two pins alone.",
    GUARD: "ev_guard_dh holds a closed ptap1 ring on VSS around the substrate of each half and an ntap1 ring on VDD in "
           "the NWell band, the double guard rings that the book recommends between a clamp and nearby circuits "
           "(Transient-Induced Latchup in CMOS Integrated Circuits, sections 7.2 and 8.1). Its default width of 11 "
           "sites meets the project's 5 um spacing rule beside any kit cell. It holds no device.",
    DECAP: "ev_decap_dh is a decoupling capacitor of lv pmos gates in inversion, one in each half, with source, drain "
           "and well on VDD and the gate on VSS. The kit's sg13g2_decap_8 stands beside it in the table below, from "
           "the same runs: the cap and leak benches hold it on a supply of its own.",
}


def passive_sections(data, corners):
    """The tap, the guard and the decap: devices and size, then their figures beside sg13g2_decap_8 at every corner."""
    lines = []
    for cell in PASSIVE:
        width, height = data["passive_sizes"][cell]
        devices = data["passive_devices"][cell] or [("none", "", "no device")]
        lines += [cell, "-" * len(cell), ""] + rst.paragraph(WORDS[cell])
        lines += rst.table(("device", "schematic", "size"), [
            *devices, ("cell", "", f"{width:g} by {height:g} um, {round(width / SITE_UM)} sites of ev_dh_site, {width * height:.1f} um2")])
    lines += rst.paragraph(
        "The figures of the three cells come from the leak and cap benches of the signoff run named in section "
        "Figures, at every corner, with VDD held at 1.2 V in the leak bench and at the corner's supply in the cap "
        "bench. The capacitance is the small-signal one between the rails at 1 MHz. The density divides it by the "
        "cell's area from the LEF, and that of sg13g2_decap_8 by the area in the kit's LEF.")
    lines += rst.table(("quantity", "unit", *(f"{cell}, {corner_word(corner)}" for cell in (*PASSIVE, KIT_DECAP)
                                              for corner in corners)), passive_rows(data, corners))
    return lines


def passive_rows(data, corners):
    values = data["passive"]
    sizes = dict(data["passive_sizes"], **{KIT_DECAP: data["kit_decap_size"]})
    rows = [("supply current held at 1.2 V", "nA", *(shown(values[cell, "leak", corner]) for cell in (*PASSIVE, KIT_DECAP)
                                         for corner in corners))]
    capacitance, density = [], []
    for cell in (*PASSIVE, KIT_DECAP):
        for corner in corners:
            found = values.get((cell, "cap", corner))
            capacitance.append(shown(found) if found is not None else "none")
            area = sizes[cell][0] * sizes[cell][1]
            density.append(number(found / area) if found is not None else "none")
    rows += [("capacitance between the rails", "fF", *capacitance), ("capacitance per area", "fF/um2", *density)]
    return rows


def leakage_worst_section(study, sizes, written):
    """Every cell's leakage at the leakage-worst corner beside the kit's pad clamp and sg13g2_decap_8, from one run."""
    setting = study["setting"]
    lines = ["Leakage-worst corner", "--------------------", ""]
    lines += rst.paragraph(
        f"Leakage is highest at ff, {setting['vdd']:g} V and {setting['temp']} C with the best-case resistor and "
        f"wiring, {study['corner']}. It is a characterisation corner: make lib writes its leakage into "
        f"lib/evrac_{study['corner']}.lib, and it is no signoff corner, because the locked ramp rows of 1 uA and "
        "the pulse and edge benches' 1 uA refusal would read the x2's leakage rather than a false trigger (design "
        "review, finding 20). The one row judged there is tlu_rc_x2_hot, which runs the fast corner's models, "
        "resistor and wiring at 1.32 V and 125 C, since the tlu bench admits a cell's own leakage before its switch "
        f"(design review, finding 26). The table comes from the datasheet's own run of {written['date']} at commit "
        f"{written['commit']}, which holds every cell's extracted "
        "netlist, the kit's sg13g2_decap_8 and the kit's pad clamp sg13g2_IOPadVdd, with sub! tied to VSS, at "
        f"{' and '.join(f'{volts:g} V' for volts in VOLTS)} after a 100 us ramp, and reads the supply current at 1 ms. "
        f"Each cell's current at {setting['vdd']:g} V matches make lib's Liberty of that corner to 1 %, or the datasheet "
        "is not written. The areas come from the LEF of each library. The runs are kept under build/datasheet/leakage.")
    cells = [cell for cell, volts in study["values"] if volts == VOLTS[0]]
    rows = [(cell, *(shown(study["values"][cell, volts]) for volts in VOLTS), f"{sizes[cell][0] * sizes[cell][1]:.1f}")
            for cell in cells]
    lines += rst.table(("cell", *(f"leakage at {volts:g} V, nA" for volts in VOLTS), "area, um2"), rows)
    return lines
