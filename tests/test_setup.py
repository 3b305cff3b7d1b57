import os
import re
import subprocess
import tomllib

from conftest import ROOT

INTERPRETER = "build/venv/bin/python3"
TARGETS = ["setup", "netlist", "layout", "extracted", "tables", "analyse", "proof", "bench-engine", "check-guard",
           "test"]


def python_lines(text):
    return [line for line in text.splitlines() if re.search(r"\bpython", line)]


def dry_run(*targets):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    result = subprocess.run(["make", "-n", "-B", "--no-print-directory", *targets], cwd=ROOT, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_every_make_step_runs_the_environment_interpreter():
    lines = python_lines(dry_run(*TARGETS))
    creation = [line for line in lines if " -m venv " in line]
    assert len(creation) == 1 and creation[0].startswith("python3 -m venv build/venv "), creation
    steps = [line for line in lines if line not in creation]
    assert any(" -m pytest " in line for line in steps) and any(" -m lofts " in line for line in steps), steps
    for line in steps:
        assert line.startswith(INTERPRETER + " "), line


def test_command_benches_run_the_environment_interpreter():
    benches = tomllib.loads((ROOT / "signoff" / "tunable_ota.toml").read_text())["bench"]
    commands = [bench["command"] for bench in benches if "command" in bench]
    assert commands, "signoff/tunable_ota.toml has no command bench"
    for command in commands:
        assert command.split()[0] == INTERPRETER, command
