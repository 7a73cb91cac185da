import pytest

from evrac import tech
from evrac.cells import ev_scr_qn_dh
from evrac.macromodel import common, scr, scr_map, scr_parallel

DRAWN_SHARE = scr.default_share(common.params(common.read_model(scr.MODEL)))


LOWER_SHARE = 0.99 * DRAWN_SHARE


def first_release(folder):
    """A copy of the model with the figures of the first release's layout."""
    return scr.model_for(ev_scr_qn_dh.drawn(**scr_map.FIRST_RELEASE), folder)


def result(first, second):
    return {"instances": [{"share": 0.85, "i": first}, {"share": 0.86, "i": second}], "v": 1.5, "peak_v": 7.3, "amps": 1.3}


def log(line="parallel_point 1.53446 7.32498 1.3 0.0"):
    return f"Circuit: * scr_parallel\n{line}\nparallel_done\n"


# the drawn cell, 1 % apart

@pytest.mark.parametrize("order", [1, -1])
def test_lower_share_fires_and_carries_the_pulse(tmp_path, order):
    found = scr_parallel.run(tmp_path, (DRAWN_SHARE, LOWER_SHARE)[::order])
    assert scr_parallel.carrier(found) == LOWER_SHARE
    currents = {instance["share"]: instance["i"] for instance in found["instances"]}
    assert currents[LOWER_SHARE] >= 0.99 * 1.3 and currents[DRAWN_SHARE] < 0.01 * 1.3
    assert found["v"] == pytest.approx(1.594, abs=0.01) and found["peak_v"] > 7.0


@pytest.mark.parametrize("order", [1, -1])
def test_neither_fires_at_half_an_ampere(tmp_path, order):
    found = scr_parallel.run(tmp_path, (DRAWN_SHARE, LOWER_SHARE)[::order], 0.5)
    assert scr_parallel.carrier(found) is None
    assert all(instance["i"] == pytest.approx(0.25, rel=0.01) for instance in found["instances"])
    assert found["v"] > 7.0


# The first release's layout, 1 % apart, is too close at 1.3 A. Both instances trigger before the anode
# falls and then share the pulse, while at 0.5 A the lower share still takes it alone.

@pytest.mark.parametrize("order", [1, -1])
def test_first_release_one_percent_apart(tmp_path, order):
    model = first_release(tmp_path / "model")
    share = scr.default_share(common.params(common.read_model(model)))
    shares = (share, 0.99 * share)[::order]
    found = scr_parallel.run(tmp_path / "high", shares, model=model)
    assert scr_parallel.carrier(found) is None
    assert all(instance["i"] == pytest.approx(0.65, rel=0.01) for instance in found["instances"])
    assert scr_parallel.carrier(scr_parallel.run(tmp_path / "low", shares, 0.5, model=model)) == 0.99 * share


# carrier

@pytest.mark.parametrize("first, second, share", [(1.288, 0.012, 0.85), (0.012, 1.288, 0.86), (1.3, 0.0, 0.85),
                                                  (1.28, 0.02, None), (0.65, 0.65, None)])
def test_carrier(first, second, share):
    assert scr_parallel.carrier(result(first, second)) == share


# refused inputs

@pytest.mark.parametrize("shares, message", [
    ((0.85, 0.85), r"^shares: 0.85 twice, allowed: a pair of unequal shares, each from 0 up to below 1$"),
    ((0.85, 1.0), r"^shares: 1.0 in \(0.85, 1.0\), allowed: a pair of unequal shares, each from 0 up to below 1$"),
    ((0.85,), r"^shares: \(0.85,\), allowed: a pair of unequal shares, each from 0 up to below 1$"),
])
def test_bad_shares(tmp_path, shares, message):
    with pytest.raises(tech.EvracError, match=message):
        scr_parallel.run(tmp_path / "run", shares)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("amps", [0, 3.01])
def test_bad_amps(tmp_path, amps):
    with pytest.raises(tech.EvracError, match=rf"^amps: {amps!r} A, allowed: above 0 up to 3 A$"):
        scr_parallel.run(tmp_path / "run", (0.85, 0.86), amps)
    assert not (tmp_path / "run").exists()


# reading the log

def test_log_round_trip():
    found = scr_parallel.read_log(log(), (0.85, 0.86), 1.3)
    assert found["instances"] == [{"share": 0.85, "i": 1.3}, {"share": 0.86, "i": 0.0}]
    assert (found["v"], found["peak_v"]) == (1.53446, 7.32498)


@pytest.mark.parametrize("text, message", [
    (log("parallel_point 1.53446 7.32498 abc 0.0"), r"^log: parallel_point is '1.53446 7.32498 abc 0.0', allowed: 4 finite numbers$"),
    (log("parallel_point 1.53446 7.32498 1.3"), r"^log: parallel_point is '1.53446 7.32498 1.3', allowed: 4 finite numbers$"),
    (log("parallel_point 1.53446 7.32498 1.3 nan"), r"^log: parallel_point is .*, allowed: 4 finite numbers$"),
    (log("").replace("\n\n", "\n"), r"^log: 0 parallel_point lines, allowed: one$"),
    (log().replace("parallel_done\n", ""), r"^log: no parallel_done line, allowed: "),
    (log("Error: unknown subckt: xfirst"), r"^log: ngspice printed 'Error', allowed: a run with no error$"),
    (log("parallel_point 1.53446 7.32498 1.2 0.08"), r"^log: the instances carry 1.28 A together, allowed: the forced 1.3 A within 1%$"),
    ("", r"^log: empty, allowed: "),
])
def test_bad_log(text, message):
    with pytest.raises(tech.EvracError, match=message):
        scr_parallel.read_log(text, (0.85, 0.86), 1.3)


def test_run_reads_its_own_log(tmp_path, monkeypatch):
    def fake(folder, name, deck, init=True):
        (folder / f"{name}.log").write_text(log("parallel_point 1.53446 7.32498 1.3 abc"))
        return "", 0

    monkeypatch.setattr(scr_parallel.spice, "ngspice", fake)
    with pytest.raises(tech.EvracError, match=r"scr_parallel.log: parallel_point is '1.53446 7.32498 1.3 abc', allowed: "):
        scr_parallel.run(tmp_path, (0.85, 0.86))
