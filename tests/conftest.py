"""Shared fixtures of the tests"""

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
