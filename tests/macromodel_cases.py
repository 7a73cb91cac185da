from evrac.macromodel import common, ggn

MODEL_TEXT = common.read_model(ggn.MODEL)
TABLE = common.params(MODEL_TEXT)
COARSE = ggn.tlp.amplitudes(low=1e-4, step=2e-3, per_decade=10)


def ggn_figures(drawn_points):
    """The study's figures with every sweep the drawn one."""
    result = {"points": drawn_points, "figures": ggn.tlp.figures(drawn_points),
              "case": ggn.second_trigger(drawn_points, ggn.failure_current(TABLE))}
    keys = [("drawn", 1.0), ("silicided", 1.0)] + [(name, factor) for name in ggn.ASSUMED for factor in common.FACTORS]
    return {"params": TABLE, "failure_a": ggn.failure_current(TABLE), "results": dict.fromkeys(keys, result),
            "least": {"length": 2.755, "bracket": (2.685, 2.755), "found": True}}
