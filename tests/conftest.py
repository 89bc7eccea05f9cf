"""Shared test fixtures"""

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
