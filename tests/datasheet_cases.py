TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
EDGE = 20e-6


def write_run(root, bench, corner, text, post=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def attempt(number, *ion):
    return {"number": number, "ion": dict(zip([("pulse", TYP), ("pulse", SLOW), ("edge", TYP), ("edge", SLOW)], ion))}
