import pytest

from evrac import tech
from evrac.tech import EvracError


@pytest.mark.parametrize("lookup", [tech.kit_root, tech.layers, tech.rules])
def test_unknown_kit_is_refused_by_name(lookup):
    with pytest.raises(EvracError) as error:
        lookup("nokit")
    assert str(error.value).startswith("kit: 'nokit'")
    assert "allowed:" in str(error.value)


@pytest.mark.usefixtures("fresh_caches")
@pytest.mark.parametrize("lookup", [lambda: tech.layer("Activ"), lambda: tech.rule("Cnt_a")], ids=["layer", "rule"])
def test_unset_pdk_root_gives_one_line_error(monkeypatch, lookup):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(EvracError) as error:
        lookup()
    assert str(error.value).startswith("PDK_ROOT:")
    assert "\n" not in str(error.value)


@pytest.mark.usefixtures("fresh_caches")
@pytest.mark.parametrize("lookup", [lambda: tech.layer("Activ"), lambda: tech.rule("Cnt_a")], ids=["layer", "rule"])
def test_empty_pdk_root_gives_one_line_error(monkeypatch, tmp_path, lookup):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EvracError) as error:
        lookup()
    assert str(error.value).startswith("PDK_ROOT:")
    assert "\n" not in str(error.value)


def test_activ_layer():
    assert tech.layer("Activ") == (1, 0)


def test_contact_size_rule():
    assert tech.rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_rule_is_refused():
    with pytest.raises(EvracError) as error:
        tech.rule("Cnt_zz")
    assert str(error.value).startswith("rule: 'Cnt_zz'")


def test_unknown_layer_is_refused():
    with pytest.raises(EvracError) as error:
        tech.layer("NoSuchLayer")
    assert str(error.value).startswith("layer: 'NoSuchLayer'")
