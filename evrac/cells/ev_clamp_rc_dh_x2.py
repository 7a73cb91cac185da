from evrac.cells import ev_clamp_rc_dh as single

DEFAULTS = {"nf": "48"}

# twice the trigger and eight times the inverter pmos of ev_clamp_rc_dh, the best of six stand-ins;
# no stable trigger reached 20 mA at tt from a powered start (doc/datasheet.rst)
DESIGN = dict(single.DESIGN, resistor_length=152.0, capacitor_fingers=32,
              stages=({"pmos_nf": 32, "nmos_w": 0.3, "nmos_l": 4.0},))

least = single.least


def width_sites(values):
    return single.width_sites(values, DEFAULTS, DESIGN)


def build(layout, name, values):
    return single.build(layout, name, values, DESIGN)
