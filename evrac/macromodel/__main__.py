import sys

from evrac import record, tech
from evrac.macromodel import ggn, scr, scr_map
from evrac.macromodel.common import REPORT, ROOT
from evrac.macromodel.report import report


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")
    run = record.run()
    found = ggn.study()
    scr_found = scr.study()
    map_found = scr_map.study()
    ggn.plot(found, ROOT / "doc" / ggn.PLOT)
    scr.plot(scr_found, ROOT / "doc" / scr.PLOT)
    scr_map.plot(map_found, ROOT / "doc" / scr_map.PLOT)
    REPORT.write_text(report(found, run, scr_found, map_found))
    print(f"wrote {REPORT.relative_to(ROOT)}, doc/{ggn.PLOT}, doc/{scr.PLOT} and doc/{scr_map.PLOT}")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
