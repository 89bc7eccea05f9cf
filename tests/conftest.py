"""Shared test fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

import calm.devices
import calm.template
from calm.devices import MAGIC_TYPES
from calm.rules import REQUIRED, RuleError, load_rules
from calm.template import template


class FakeRules:
    """Real rule values with some of them replaced."""

    def __init__(self, changes):
        real = load_rules()
        self.table = {}
        for name in REQUIRED:
            for of in (None, *MAGIC_TYPES.values()):
                try:
                    self.table[name, of] = real.value(name, of=of)
                except RuleError:
                    pass
        for name, value in changes.items():
            keys = [key for key in self.table if key[0] == name]
            assert keys, f"no rule {name} to change"
            for key in keys:
                self.table[key] = value
        self.reach = real.latchup_reach_um("LU.2")

    def value(self, name, of=None):
        return self.table[name, of]

    def __getitem__(self, name):
        return self.value(name)

    def latchup_reach_um(self, name):
        return self.reach


@pytest.fixture
def changed_rules(monkeypatch):
    """Load a changed rule table into the template and the devices."""
    def apply(changes):
        fake = FakeRules(changes)
        monkeypatch.setattr(calm.template, "load_rules", lambda: fake)
        monkeypatch.setattr(calm.devices, "load_rules", lambda: fake)
        template.cache_clear()
        print(f"rules changed: {changes}")
        return fake

    template.cache_clear()
    yield apply
    template.cache_clear()


def built_and_extracted(names, tmp_path_factory, label):
    """Build cells in the checkout and extract them into folders of the caller's own, by full name."""
    root = Path(__file__).resolve().parents[1]
    shorts = [name.split("__", 1)[1] for name in names]
    built = subprocess.run([sys.executable, "-m", "calm.cli", "build", *shorts], cwd=root,
                           capture_output=True, text=True)
    assert built.returncode == 0, f"calm build failed:\n{built.stdout}{built.stderr}"
    folder = tmp_path_factory.mktemp(f"{label}_extracted")
    extracted = subprocess.run(["signoff", "extract", "signoff/calm.toml", *names, "--to", str(folder),
                                "--out", str(tmp_path_factory.mktemp(f"{label}_extract_work"))],
                               cwd=root, capture_output=True, text=True)
    assert extracted.returncode == 0, f"signoff extract failed:\n{extracted.stdout}{extracted.stderr}"
    paths = {name: folder / f"{name}.spice" for name in names}
    for name, path in paths.items():
        assert path.is_file(), f"signoff extract wrote no netlist for {name}"
    return paths
