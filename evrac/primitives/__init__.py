from evrac.primitives import arrays, dummy_gate, mos, rppd, taps

PRIMITIVES = {
    "mos": mos.mos,
    "ntap1": taps.ntap1,
    "ptap1": taps.ptap1,
    "guard_ring": taps.guard_ring,
    "contact_array": arrays.contact_array,
    "via_array": arrays.via_array,
    "rppd": rppd.rppd,
    "dummy_gate": dummy_gate.dummy_gate,
}
