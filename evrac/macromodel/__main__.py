import sys

from evrac import record, tech
from evrac.macromodel import ggn, scr
from evrac.macromodel.common import REPORT, ROOT
from evrac.macromodel.report import report


def main(argv):
    if argv:
        raise tech.EvracError(f"arguments: {' '.join(argv)}, allowed: none")
    run = record.run()
    found = ggn.study()
    scr_found = scr.study()
    ggn.plot(found, ROOT / "doc" / ggn.PLOT)
    scr.plot(scr_found, ROOT / "doc" / scr.PLOT)
    REPORT.write_text(report(found, run, scr_found))
    print(f"wrote {REPORT.relative_to(ROOT)}, doc/{ggn.PLOT} and doc/{scr.PLOT}")
    return 0


if __name__ == "__main__":
    tech.command(lambda: main(sys.argv[1:]))
