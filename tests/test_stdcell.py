import klayout.db as db
import pytest

from evrac import stdcell, tech
from evrac.tech import EvracError

KIT_FIGURES = {
    "height": 3.78,
    "rail_width": 0.44,
    "tap_width": 0.30,
    "nwell_bottom": 1.75,
    "nwell_top": 4.17,
    "psd_well_bottom": 1.76,
    "psd_well_top": 3.60,
}


@pytest.mark.parametrize("key", KIT_FIGURES)
def test_measure_agrees_with_kit(key):
    agreed, _ = stdcell.measure()
    assert agreed[key] == pytest.approx(KIT_FIGURES[key])


def test_garbled_gds_is_refused(kit_tree):
    kit_tree(lambda path: path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 40))
    with pytest.raises((EvracError, RuntimeError)):
        stdcell.measure()


@pytest.mark.parametrize("missing", ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4"])
def test_gds_without_a_measured_cell_is_refused(kit_tree, real_kit, missing):
    def write(path):
        layout = db.Layout()
        layout.read(str(real_kit / tech.STDCELL_GDS))
        layout.delete_cell(layout.cell(missing).cell_index())
        layout.write(str(path))

    kit_tree(write)
    with pytest.raises(EvracError) as error:
        stdcell.measure()
    assert missing in str(error.value)
