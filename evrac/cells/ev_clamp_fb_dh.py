from evrac.cells import ev_clamp_rc_dh as single

DEFAULTS = {"nf": "24"}

# feedback nmos from rc to VSS and hv feedback pmos from VDD to rc, both gated by the clamp gate;
# the nmos sinks over ten times the rppd's pull-up current at ss, and the pmos conducts under a tenth
# of the rppd's conductance, so it never shunts the trigger
DESIGN = dict(single.DESIGN, feedback={"nmos": {"w": 1.0, "l": 0.13, "nf": 2}, "pmos": {"w": 0.3, "l": 15.0}})

least = single.least


def width_sites(values):
    return single.width_sites(values, DEFAULTS, DESIGN)


def build(layout, name, values):
    return single.build(layout, name, values, DESIGN)
