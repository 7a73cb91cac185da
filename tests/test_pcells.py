import math
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from evrac import params, pcells, tech
from evrac.primitives import PRIMITIVES, rppd, taps
from evrac.tech import EvracError

ROOT = Path(__file__).resolve().parent.parent

LISTED = {
    "mos": ("type='nmos'", "flavour='lv'", "w='1.0u'", "l='0.13u'", "nf='1'", "gate_strap='bar'", "drain_gate_space='0'",
            "drain_salblock='0'"),
    "ntap1": ("length='1.0u'", "width='0.3u'", "rows='1'", "pitch='0'"),
    "ptap1": ("length='1.0u'", "width='0.3u'", "rows='1'", "pitch='0'"),
    "guard_ring": ("kind='ptap1'", "width='2.0u'", "height='2.0u'", "ring_width='0.3u'"),
    "contact_array": ("cut='Cont'", "rows='1'", "columns='1'", "width='0'", "height='0'"),
    "via_array": ("cut='Via1'", "rows='1'", "columns='1'", "width='0'", "height='0'"),
    "rppd": ("w='0.5u'", "l='0.5u'", "segments='1'", "space='0.18u'"),
    "dummy_gate": ("l='0.13u'", "w='1.0u'", "gate_contact='left'"),
}


def refusal(name, **values):
    with pytest.raises(EvracError) as error:
        pcells.geometry(name, **values)
    message = str(error.value)
    assert "\n" not in message
    return message


def drain_gap(info):
    drain = next(region for region in info["regions"] if region["role"] == "drain")
    return round(drain["contact_x"] - info["gates"][0][1], 3)


@pytest.fixture(scope="module")
def listing():
    return subprocess.run(["klayout", "-zz", "-r", "evrac/pcells.py", "-rd", "list=1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_listing_exits_zero(listing):
    assert listing.returncode == 0, listing.stderr


@pytest.mark.parametrize("name", LISTED)
def test_listing_shows_parameters(listing, name):
    lines = [line for line in listing.stdout.splitlines() if line.startswith(f"{name}: ")]
    assert len(lines) == 1
    for part in LISTED[name]:
        assert part in lines[0].split()


@pytest.mark.parametrize("flavour, least", [("lv", 0.13), ("hv", 0.45)])
def test_mos_refuses_gate_below_least(flavour, least):
    message = refusal("mos", type="nmos", flavour=flavour, l=f"{least - 0.01:.2f}u")
    assert message.startswith("l:")


@pytest.mark.parametrize("flavour, least", [("lv", 0.13), ("hv", 0.45)])
def test_mos_accepts_least_gate(flavour, least):
    info = pcells.geometry("mos", type="nmos", flavour=flavour, l=f"{least}u")
    assert info["l"] == pytest.approx(least)


def test_mos_refuses_cmos():
    assert refusal("mos", type="cmos").startswith("type:")


def ballast_least():
    return round(tech.rule("Sal_d") + tech.rule("Sal_a") + tech.rule("Sal_e"), 3)


def test_salblock_drain_below_least_refused():
    message = refusal("mos", drain_salblock="1", drain_gate_space=f"{ballast_least() - 0.01:.2f}u")
    assert message.startswith("drain_gate_space:")


def test_salblock_drain_at_least_accepted():
    info = pcells.geometry("mos", drain_salblock="1", drain_gate_space=f"{ballast_least()}u")
    assert drain_gap(info) == pytest.approx(ballast_least())


def test_salblock_default_drain_space_is_the_least():
    info = pcells.geometry("mos", nf="2", drain_salblock="1")
    assert drain_gap(info) == pytest.approx(ballast_least())


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_salblock_keeps_the_uncontacted_bar_clear(side):
    info = pcells.geometry("mos", nf="2", w="2u", drain_salblock="1", gate_contact=side, gate_strap="right")
    low, high = info["poly_y"]
    clearance = tech.rule("Sal_c") + tech.rule("Sal_d")
    bar_edge = high - (tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")) if side == "top" else low + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")
    gap = bar_edge - info["w"] if side == "top" else -bar_edge
    assert gap == pytest.approx(clearance)


def test_default_drain_space_is_contact_to_gate():
    assert drain_gap(pcells.geometry("mos")) == pytest.approx(tech.rule("Cnt_f"))


@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
def test_tap_refuses_pitch_below_contact_pitch(kind):
    pitch = tech.rule("Cnt_a") + tech.rule("Cnt_b")
    message = refusal(kind, pitch=f"{pitch - 0.01:.2f}u")
    assert message.startswith("pitch:")


@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
def test_tap_accepts_contact_pitch(kind):
    pitch = tech.rule("Cnt_a") + tech.rule("Cnt_b")
    assert pcells.geometry(kind, pitch=f"{pitch:.2f}u")["contacts"] >= 1


@pytest.mark.parametrize("short", ["width", "height"])
def test_contact_array_too_small_for_one_cut_refused(short):
    least = tech.rule("Cnt_a") + 2 * tech.rule("M1_c1")
    sizes = {"width": f"{least:.2f}u", "height": f"{least:.2f}u"}
    sizes[short] = f"{least - 0.01:.2f}u"
    message = refusal("contact_array", **sizes)
    assert short in message.split(":")[0]


def test_contact_array_holds_one_cut_at_least():
    least = tech.rule("Cnt_a") + 2 * tech.rule("M1_c1")
    info = pcells.geometry("contact_array", width=f"{least:.2f}u", height=f"{least:.2f}u")
    x1, y1, x2, y2 = info["cuts"]
    assert (x2 - x1, y2 - y1) == pytest.approx((tech.rule("Cnt_a"), tech.rule("Cnt_a")))


def contact_space(name, **values):
    return contact_space_on("Cont", name, **values)


def test_tap_array_over_four_by_four_takes_wider_space():
    assert contact_space("ptap1", length="3u", width="2.2u", rows="5") == pytest.approx(tech.rule("Cnt_b1"))


def test_tap_array_of_four_rows_keeps_least_space():
    assert contact_space("ptap1", length="3u", width="2.2u", rows="4") == pytest.approx(tech.rule("Cnt_b"))


def test_tap_rows_past_the_wider_spacing_refused():
    assert refusal("ptap1", length="3u", width="1.6u", rows="5").startswith("rows:")


def test_filled_cont_array_over_four_by_four_takes_wider_space():
    assert contact_space("contact_array", width="2u", height="2u") == pytest.approx(tech.rule("Cnt_b1"))


def test_filled_via_array_over_three_by_three_takes_wider_space():
    assert contact_space_on("Via1", "via_array", width="2u", height="2u") == pytest.approx(tech.rule("V1_b1"))


def contact_space_on(layer, name, **values):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    PRIMITIVES[name](cell, **values)
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(layer))))
    return min(pair.distance() for pair in cuts.space_check(1000).each()) * tech.DBU


def rppd_least():
    return {key: round(value, 3) for key, value in rppd.least_values().items()}


def test_rppd_default_space_is_the_kit_least():
    assert params.number("space", rppd.DEFAULTS["space"], 0) == pytest.approx(tech.rule("rppd_minPS"))


@pytest.mark.parametrize("name", ["w", "l", "space"])
def test_rppd_refuses_length_below_least(name):
    message = refusal("rppd", **{name: f"{rppd_least()[name] - 0.01:.2f}u"})
    assert message.startswith(f"{name}:")
    assert "allowed:" in message


@pytest.mark.parametrize("name, text", [("segments", "0"), ("segments", "2.5"), ("segments", "two"), ("w", "wide")])
def test_rppd_refuses_bad_values(name, text):
    message = refusal("rppd", **{name: text})
    assert message.startswith(f"{name}:")
    assert "allowed:" in message


def test_rppd_refusal_draws_nothing():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("rppd")
    with pytest.raises(EvracError):
        PRIMITIVES["rppd"](cell, segments="3", space="0.1u")
    assert cell.is_empty()


def test_rppd_accepts_least():
    least = rppd_least()
    info = pcells.geometry("rppd", w=f"{least['w']}u", l=f"{least['l']}u", space=f"{least['space']}u", segments="1")
    assert (info["w"], info["l"], info["space"], info["segments"]) == pytest.approx((least["w"], least["l"], least["space"], 1))
    x1, y1, x2, y2 = info["bodies"][0]
    assert (x2 - x1, y2 - y1) == pytest.approx((least["l"], least["w"]))


@pytest.mark.parametrize("segments, last_end", [(1, "right"), (2, "left"), (3, "right"), (4, "left")])
def test_rppd_terminals_at_series_ends(segments, last_end):
    info = pcells.geometry("rppd", w="0.5u", l="2u", segments=str(segments))
    first, last = info["terminals"]
    first_body, last_body = info["bodies"][0], info["bodies"][-1]
    assert first[2] <= first_body[0] and first_body[1] <= first[1] < first[3] <= first_body[3]
    assert last_body[1] <= last[1] < last[3] <= last_body[3]
    if last_end == "right":
        assert last[0] >= last_body[2]
    else:
        assert last[2] <= last_body[0]
    assert len(info["joins"]) == segments - 1


@pytest.mark.parametrize("w, l, segments", [("0.5u", "2u", "4"), ("1u", "30u", "5"), ("0.73u", "1.3u", "3")])
def test_rppd_squares(w, l, segments):
    info = pcells.geometry("rppd", w=w, l=l, segments=segments)
    assert info["squares"] == pytest.approx(info["segments"] * info["l"] / info["w"])
    assert info["squares"] == pytest.approx(int(segments) * float(l[:-1]) / float(w[:-1]))


def contacts(name, **values):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    info = PRIMITIVES[name](cell, **values)
    # copied out, as a region on the iterator reads nothing once the layout is gone
    cuts = db.Region()
    cuts.insert(cell.begin_shapes_rec(layout.layer(*tech.layer("Cont"))))
    return info, cuts


@pytest.mark.parametrize("side", ["left", "right"])
def test_mos_gate_column_beside_the_diffusion(side):
    info, cuts = contacts("mos", w="2.6u", nf="4", gate_contact="top", gate_strap=side)
    column = info["gate_metal"][0]
    length = info["activ"][2]
    if side == "right":
        assert column[0] >= length + tech.rule("Cnt_e") - 1e-9
    else:
        assert column[2] <= -tech.rule("Cnt_e") + 1e-9
    outer = info["regions"][-1 if side == "right" else 0]["metal"]
    gap = column[0] - outer[2] if side == "right" else outer[0] - column[2]
    assert gap >= max(tech.rule("M1_b"), tech.rule("M1_e")) - 1e-9


def test_mos_strapped_bar_has_no_contacts_over_the_gates():
    info, cuts = contacts("mos", w="2.6u", nf="4", gate_contact="top", gate_strap="none")
    assert info["gate_metal"] == [] and not cuts.is_empty()
    above = [box for box in cuts.each() if box.bbox().bottom * tech.DBU > info["w"]]
    assert above == []


def test_mos_strapped_bar_clear_of_the_diffusion():
    info = pcells.geometry("mos", w="2.6u", nf="2", gate_contact="bottom", gate_strap="right")
    assert info["poly_y"][0] == pytest.approx(-tech.rule("Gat_d") - tech.rule("Cnt_a") - 2 * tech.rule("Cnt_d"))


@pytest.mark.parametrize("values", [dict(gate_strap="right", gate_contact="both"),
                                    dict(gate_strap="left", gate_contact="none"),
                                    dict(gate_strap="diagonal")])
def test_mos_refuses_bad_strap(values):
    assert refusal("mos", **values).startswith("gate_strap:")


def test_mos_gate_column_needs_room_for_a_contact():
    message = refusal("mos", w="0.2u", source_contacts="0", drain_contacts="0", gate_contact="top", gate_strap="right")
    assert message.startswith("w:")


def test_mos_gate_column_meets_the_metal_area():
    info = pcells.geometry("mos", w="0.3u", gate_contact="top", gate_strap="left")
    x1, y1, x2, y2 = info["gate_metal"][0]
    assert (x2 - x1) * (y2 - y1) >= tech.rule("M1_d") - 1e-9


def ring_least(ring_width):
    return round(2 * ring_width + tech.rule("Act_b"), 3)


def ring_least_wide(ring_width):
    """Least width at the least height, where the opening must still meet Act_e."""
    opening = ring_least(ring_width) - 2 * ring_width
    return math.ceil(round((2 * ring_width + tech.rule("Act_e") / opening) / 0.005, 6)) * 0.005


@pytest.mark.parametrize("ring_width", [0.3, 0.5])
@pytest.mark.parametrize("side", ["width", "height"])
def test_guard_ring_side_below_least_refused(side, ring_width):
    least = {"width": ring_least_wide(ring_width), "height": ring_least(ring_width)}
    sizes = {name: f"{value:.3f}u" for name, value in least.items()}
    sizes[side] = f"{least[side] - 0.01:.3f}u"
    message = refusal("guard_ring", ring_width=f"{ring_width}u", **sizes)
    assert message.startswith(f"{side}:")
    assert "allowed:" in message


@pytest.mark.parametrize("ring_width", [0.3, 0.5])
def test_guard_ring_accepts_least(ring_width):
    width, height = ring_least_wide(ring_width), ring_least(ring_width)
    assert taps.least_ring(ring_width) == pytest.approx(height)
    assert taps.least_ring(ring_width, height) == pytest.approx(width)
    info = pcells.geometry("guard_ring", width=f"{width:.3f}u", height=f"{height}u", ring_width=f"{ring_width}u")
    assert info["activ"] == pytest.approx((0, 0, width, height))


def test_guard_ring_too_narrow_for_a_contact_refused():
    least = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    message = refusal("guard_ring", ring_width=f"{least - 0.01:.2f}u")
    assert message.startswith("ring_width:")
    assert "allowed:" in message


@pytest.mark.parametrize("values, name", [(dict(kind="nwell"), "kind"), (dict(rows="2"), "rows")])
def test_guard_ring_refuses_unknown(values, name):
    message = refusal("guard_ring", **values)
    assert message.startswith(f"{name}:")
    assert "allowed:" in message


def ring_layers(kind, width, height, ring_width="0.3u"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("guard_ring")
    info = PRIMITIVES["guard_ring"](cell, kind=kind, width=width, height=height, ring_width=ring_width)
    # copy the shapes out, as a region on the iterator reads nothing once the layout is gone
    found = {}
    for name in ("Activ", "Metal1", "Cont", "pSD", "NWell"):
        found[name] = db.Region()
        found[name].insert(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    return info, found


RINGS = [(kind, width, height) for kind in ("ptap1", "ntap1")
         for width, height in ((f"{ring_least_wide(0.3):.3f}u", f"{ring_least(0.3)}u"), ("4.26u", "1.06u"), ("1.06u", "4.26u"))]


@pytest.mark.parametrize("kind, width, height", RINGS)
@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_guard_ring_is_one_closed_ring(kind, width, height, name):
    _, found = ring_layers(kind, width, height)
    polygons = list(found[name].merged().each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1


@pytest.mark.parametrize("kind, width, height", RINGS)
def test_guard_ring_contacts_on_activ_and_metal(kind, width, height):
    info, found = ring_layers(kind, width, height)
    assert found["Cont"].count() == info["contacts"] > 0
    assert (found["Cont"] - found["Activ"]).is_empty()
    assert (found["Cont"] - found["Metal1"]).is_empty()


@pytest.mark.parametrize("kind, width, height", RINGS)
def test_guard_ring_implant_or_well_over_the_ring(kind, width, height):
    info, found = ring_layers(kind, width, height)
    cover, other = ("pSD", "NWell") if kind == "ptap1" else ("NWell", "pSD")
    outer = db.Region(db.DBox(*info["activ"]).to_itype(tech.DBU))
    assert (outer - found[cover]).is_empty()
    assert found[other].is_empty()


def least_gap(boxes):
    def gap(first, second):
        across = max(second.left - first.right, first.left - second.right, 0)
        along = max(second.bottom - first.top, first.bottom - second.top, 0)
        return (across ** 2 + along ** 2) ** 0.5

    return min(gap(first, second) for index, first in enumerate(boxes) for second in boxes[index + 1:])


@pytest.mark.parametrize("kind, width, height", RINGS + [("ptap1", "20u", "1.06u")])
def test_guard_ring_contacts_keep_their_space(kind, width, height):
    _, found = ring_layers(kind, width, height)
    boxes = [polygon.bbox() for polygon in found["Cont"].each()]
    assert least_gap(boxes) * tech.DBU >= tech.rule("Cnt_b") - 1e-9


@pytest.mark.parametrize("ring_width", [0.3, 0.5])
def test_guard_ring_least_opening_meets_enclosed_area(ring_width):
    width, height = ring_least_wide(ring_width), ring_least(ring_width)
    _, found = ring_layers("ptap1", f"{width:.3f}u", f"{height}u", f"{ring_width}u")
    opening = found["Activ"].merged().holes()
    assert opening.area() * tech.DBU ** 2 >= tech.rule("Act_e") - 1e-9


# dummy gate

@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_gate_runs_along_x_between_its_two_n_plus_sides(side):
    info = pcells.geometry("dummy_gate", w="9u", gate_contact=side)
    left, bottom, right, top = info["activ"]
    assert (left, bottom, right) == (0.0, 0.0, 9.0) and info["model"] == "sg13_lv_nmos"
    low_gate, high_gate = info["gate"]
    assert high_gate - low_gate == pytest.approx(0.13)
    assert info["low_metal"][3] < low_gate < high_gate < info["high_metal"][1] < top
    pad = info["gate_metal"]
    assert (pad[2] < left) if side == "left" else (pad[0] > right)
    assert pad[1] < high_gate and pad[3] > low_gate


@pytest.mark.parametrize("values, name", [({"l": "0.12u"}, "l:"), ({"w": "0.2u"}, "w:"), ({"gate_contact": "top"}, "gate_contact:"),
                                          ({"nf": "2"}, "nf:")])
def test_dummy_gate_refusals(values, name):
    assert refusal("dummy_gate", **values).startswith(name)


def test_dummy_gate_draws_one_gate_over_n_plus_only(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("probe")
    pcells.instance(cell, "dummy_gate", 0, 0, w="3u")
    cell.flatten(True)
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    assert gates.count() == 1
    for layer in ("pSD", "NWell", "SalBlock", "ThickGateOx"):
        assert cell.bbox_per_layer(layout.layer(*tech.layer(layer))).empty(), layer

