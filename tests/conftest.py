"""Shared fixtures of the tests"""

import shutil
import subprocess

import pytest


@pytest.fixture(scope="session")
def run_deck(tmp_path_factory):
    """Run a small ngspice deck in a folder of its own and return that folder."""
    def run(name, deck):
        folder = tmp_path_factory.mktemp(name)
        (folder / f"{name}.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
        return folder
    return run


@pytest.fixture
def run_klayout(tmp_path):
    """Run a KLayout script text in batch mode with -rd values, and return the finished process."""
    def run(name, text, **values):
        program = shutil.which("klayout")
        assert program, "KLayout is not installed"
        script = tmp_path / name
        script.write_text(text)
        command = [program, "-b", "-r", str(script)]
        for key, value in values.items():
            command += ["-rd", f"{key}={value}"]
        return subprocess.run(command, capture_output=True, text=True)
    return run
