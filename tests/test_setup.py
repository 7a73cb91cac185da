import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a python3 that lacks every package, whose venv module fails or whose venv has a pip that fails
FAKE_PYTHON = """#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    [ "{venv}" = "fails" ] && exit 1
    mkdir -p "$3/bin"
    printf '#!/bin/sh\\nexit 1\\n' > "$3/bin/python3"
    chmod +x "$3/bin/python3"
    exit 0
fi
exit 1
"""


def make_deps(tmp_path, venv):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "python3").write_text(FAKE_PYTHON.replace("{venv}", venv))
    (tools / "python3").chmod(0o755)
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"}
    return subprocess.run(["make", "--no-print-directory", "deps", f"VENV={tmp_path / 'venv'}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_python3_on_path_is_this_interpreter():
    run = subprocess.run(["python3", "-c", "import sys; print(sys.prefix)"], capture_output=True, text=True)
    assert run.stdout.strip() == sys.prefix


def test_bench_commands_start_python3_from_path():
    config = tomllib.loads((ROOT / "signoff" / "evrac.toml").read_text())
    lines = [bench[key] for bench in config["bench"] for key in ("command", "post") if key in bench]
    assert lines
    for line in lines:
        if ".py" in line:
            assert line.split()[0] == "python3", line


def test_failed_venv_stops_make(tmp_path):
    run = make_deps(tmp_path, "fails")
    assert run.returncode != 0
    assert "error: venv: " in run.stdout
    assert not (tmp_path / "venv" / "installed").exists()


def test_failed_install_stops_make(tmp_path):
    run = make_deps(tmp_path, "works")
    assert run.returncode != 0
    assert "error: pip: requirements.txt did not install" in run.stdout
    assert not (tmp_path / "venv" / "installed").exists()


def test_ready_python_makes_no_venv(tmp_path):
    run = subprocess.run(["make", "--no-print-directory", "-n", "deps", f"VENV={tmp_path / 'venv'}"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "venv" not in run.stdout
