import datetime
import json
import re
import subprocess
from pathlib import Path

from evrac import tech

ROOT = Path(__file__).resolve().parent.parent


def commit(root=ROOT):
    """The commit of the run, and whether the tree held changes beside it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise tech.EvracError(f"git: no commit in {root}, allowed: a clone of the project")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def today():
    return datetime.date.today().isoformat()


def run(root=ROOT, **extra):
    """The date and commit that a report names, with any further entries of the run."""
    return {"date": today(), "commit": commit(root), **extra}


def day_of(path):
    """The date on which a file was last written."""
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def signoff_run(runs):
    """Version, verdict and date of the signoff run whose logs are read."""
    path = Path(runs) / "report.json"
    if not path.is_file():
        raise tech.EvracError(f"report: {path} is missing, allowed: the output of signoff run")
    try:
        report = json.loads(path.read_text())
        version, verdict = report["version"], report["verdict"]
    except (ValueError, KeyError) as error:
        raise tech.EvracError(f"report: {path} cannot be read ({error}), allowed: signoff's report.json")
    return {"version": version, "verdict": verdict, "date": day_of(path)}


def signoff_version():
    run = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    found = re.search(r"signoff (\S+)", run.stdout)
    if run.returncode != 0 or not found:
        raise tech.EvracError(f"signoff: --version printed '{run.stdout.strip()}' (exit {run.returncode}), allowed: 'signoff VERSION'")
    return found.group(1)
