import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from evrac import stdcell, tech
from evrac.cells import ev_decap_dh, ev_guard_dh, ev_tap_dh
from evrac.handcheck import common, leakage, trigger
from evrac.macromodel import ggn
from macromodel_cases import COARSE

BAD_INPUTS = (
    "unknown cell",
    "unknown parameter",
    "not a number",
    "not whole sites",
    "tap below least",
    "decap below least",
    "guard below least",
    "guard of one site",
    "clamp nf below one",
    "clamp nf not whole",
)


def pytest_generate_tests(metafunc):
    if "bad_input" in metafunc.fixturenames:
        metafunc.parametrize("bad_input", BAD_INPUTS)


@pytest.fixture(scope="session")
def bad_inputs():
    """Cell, parameters and the parameter the refusal must name."""
    tap_least = ev_tap_dh.least_width_sites()
    decap_least = ev_decap_dh.least_width_sites()
    guard_least = ev_guard_dh.least_width_sites()
    return {
        "unknown cell": ("ev_nothing", {}, "cell"),
        "unknown parameter": ("ev_decap_dh", {"foo": "1"}, "foo"),
        "not a number": ("ev_decap_dh", {"width_sites": "abc"}, "width_sites"),
        "not whole sites": ("ev_tap_dh", {"width_sites": "4.5"}, "width_sites"),
        "tap below least": ("ev_tap_dh", {"width_sites": str(tap_least - 1)}, "width_sites"),
        "decap below least": ("ev_decap_dh", {"width_sites": str(decap_least - 1)}, "width_sites"),
        "guard below least": ("ev_guard_dh", {"width_sites": str(guard_least - 1)}, "width_sites"),
        "guard of one site": ("ev_guard_dh", {"width_sites": "1"}, "width_sites"),
        "clamp nf below one": ("ev_clamp_rc_dh", {"nf": "0"}, "nf"),
        "clamp nf not whole": ("ev_clamp_rc_dh", {"nf": "2.5"}, "nf"),
    }


@pytest.fixture(scope="session")
def real_kit():
    return tech.kit_root()


@pytest.fixture
def fresh_caches():
    caches = (tech.layers, tech.rules, stdcell.measure)
    for function in caches:
        function.cache_clear()
    yield
    for function in caches:
        function.cache_clear()


@pytest.fixture
def kit_tree(tmp_path, real_kit, monkeypatch, fresh_caches):
    """A kit under a temporary PDK_ROOT, with the real layer map and rules and a stdcell GDS of the test's making."""

    def make(write_gds):
        pdk_root = tmp_path / "pdk"
        kit = pdk_root / tech.DEFAULT_KIT
        for relative in (tech.LAYER_MAP, tech.RULES):
            link = kit / relative
            link.parent.mkdir(parents=True, exist_ok=True)
            link.symlink_to(real_kit / relative)
        gds = kit / tech.STDCELL_GDS
        gds.parent.mkdir(parents=True, exist_ok=True)
        write_gds(gds)
        monkeypatch.setenv("PDK_ROOT", str(pdk_root))
        return kit

    return make


@pytest.fixture(scope="session")
def extracted():
    """Extracts a cell with signoff extract once a session and gives its netlist."""
    done = {}

    def extract(cell):
        if cell not in done:
            common.signoff_extract(cell)
            done[cell] = ROOT / "build" / "extracted" / f"{cell}.spice"
        return done[cell]

    return extract


@pytest.fixture(scope="session")
def trigger_figures(extracted, tmp_path_factory):
    extracted(common.CLAMP)
    return trigger.run(tmp_path_factory.mktemp("trigger"))


@pytest.fixture(scope="session")
def leakage_figures(extracted, tmp_path_factory):
    extracted(common.CLAMP)
    extracted(leakage.DOUBLE)
    return leakage.run(tmp_path_factory.mktemp("leakage"))


@pytest.fixture(scope="session")
def drawn_points(tmp_path_factory):
    """The drawn ggn macromodel through the tlp bench at the tests' coarse pulses."""
    return ggn.sweep(ggn.MODEL, tmp_path_factory.mktemp("drawn"), COARSE)
