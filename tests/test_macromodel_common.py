import pytest

from evrac import tech
from evrac.macromodel import common, ggn
from macromodel_cases import MODEL_TEXT, TABLE


def test_variant_replaces_one_value():
    text = common.variant(MODEL_TEXT, {"ggn_bv": 3.0}, "model", ggn.SUBCKT)
    assert common.params(text)["ggn_bv"] == 3.0
    assert {name: value for name, value in common.params(text).items() if name != "ggn_bv"} == \
        {name: value for name, value in TABLE.items() if name != "ggn_bv"}


def test_variant_refuses_an_unknown_name():
    with pytest.raises(tech.EvracError, match=r"^model: no .param ggn_nothing, allowed: the parameters of ev_clamp_ggn_dh_npn$"):
        common.variant(MODEL_TEXT, {"ggn_nothing": 1.0}, "model", ggn.SUBCKT)


def test_unknown_change_writes_nothing(tmp_path):
    with pytest.raises(tech.EvracError):
        ggn.write_variant(tmp_path / "copy", {"ggn_nothing": 1.0})
    assert not (tmp_path / "copy").exists()


def test_garbled_param():
    with pytest.raises(tech.EvracError, match=r"^model: .param ggn_bv = six is not a number, allowed: "):
        common.params(".param ggn_bv = six\n")


def test_missing_model(tmp_path):
    with pytest.raises(tech.EvracError, match=r"^model: .* is missing, allowed: the macromodel of models/$"):
        common.read_model(tmp_path / "none.lib")


def test_copy_names_its_command(tmp_path):
    path = ggn.write_variant(tmp_path, ggn.silicided_changes())
    first = path.read_text().splitlines()[0]
    assert first.startswith("* written by python3 -m evrac.macromodel: ev_clamp_ggn_dh_npn.lib with ggn_drain_sheet = 7")
    copied = common.params(path.read_text())
    assert copied["ggn_salblock_length"] == copied["ggn_drain_gate_space"] == tech.rule("Cnt_f")
