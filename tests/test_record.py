import datetime
import json
import os
import subprocess

import pytest

from evrac import record
from evrac.tech import EvracError


def repository(path):
    path.mkdir()
    git = ["git", "-c", "user.name=evrac", "-c", "user.email=evrac@localhost", "-c", "init.defaultBranch=main"]
    subprocess.run(git + ["init", "-q"], cwd=path, check=True)
    (path / "cell.txt").write_text("drawn\n")
    subprocess.run(git + ["add", "cell.txt"], cwd=path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "cell"], cwd=path, check=True)
    return path


# commit and date

def test_clean_tree_gives_the_commit_alone(tmp_path):
    root = repository(tmp_path / "project")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    (root / "untracked.txt").write_text("not in the tree\n")
    assert record.commit(root) == head


def test_changed_tree_is_named(tmp_path):
    root = repository(tmp_path / "project")
    (root / "cell.txt").write_text("redrawn\n")
    assert record.commit(root).endswith(" with uncommitted changes")


def test_folder_without_a_commit_fails(tmp_path):
    with pytest.raises(EvracError, match=r"^git: no commit in .*, allowed: a clone of the project$"):
        record.commit(tmp_path)


def test_run_names_date_commit_and_its_entries(tmp_path):
    root = repository(tmp_path / "project")
    run = record.run(root, typical="typ_1p20V_25C")
    assert run == {"date": datetime.date.today().isoformat(), "commit": record.commit(root), "typical": "typ_1p20V_25C"}


def test_day_of_a_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("done\n")
    stamp = datetime.datetime(2026, 12, 19, 12, 0).timestamp()
    os.utime(path, (stamp, stamp))
    assert record.day_of(path) == "2026-12-19"


# signoff's run and version

def test_report_of_the_run(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "open"}))
    run = record.signoff_run(tmp_path)
    assert (run["version"], run["verdict"]) == ("1.6c", "open")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"verdict": "open"})])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(EvracError, match="^report: "):
        record.signoff_run(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(EvracError, match=r"^report: .*report.json is missing, allowed: the output of signoff run$"):
        record.signoff_run(tmp_path)


def fake_signoff(tmp_path, monkeypatch, words, code=0):
    script = tmp_path / "signoff"
    script.write_text(f"#!/bin/sh\necho '{words}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")


def test_signoff_version(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "signoff 1.6c")
    assert record.signoff_version() == "1.6c"


@pytest.mark.parametrize("words, code", [("sign-off 1.6c", 0), ("signoff 1.6c", 1)])
def test_garbled_or_failed_signoff_version_fails(tmp_path, monkeypatch, words, code):
    fake_signoff(tmp_path, monkeypatch, words, code)
    with pytest.raises(EvracError, match=r"^signoff: --version printed .*, allowed: 'signoff VERSION'$"):
        record.signoff_version()
