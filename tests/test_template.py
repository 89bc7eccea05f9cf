"""Cell template"""

from pathlib import Path

import pytest

import calm.template
from calm.geometry import nm
from calm.pdk import PdkError
from calm.rules import load_rules
from calm.study.pulldown import choose_length, read_points
from calm.template import CONTACT_TRACKS, TRACK, TRACKS, WELL_EDGE, pulldown_length, template


@pytest.fixture
def rules():
    return load_rules()


def r(rules, name):
    return nm(rules[name])


def test_height_and_rails():
    tpl = template()
    assert tpl.height == TRACKS * TRACK == 12 * 340
    assert tpl.site_width == 460
    assert tpl.rail_width == 480
    assert tpl.pin_tracks == tuple(TRACK // 2 + TRACK * j for j in range(TRACKS))


def test_channel_height(rules):
    tpl = template()
    expected = (r(rules, "licon.14") + 3 * r(rules, "licon.1") + 2 * r(rules, "licon.2")
                + r(rules, "licon.9") + r(rules, "psd.5a"))
    print(f"channel {tpl.channel}, {expected} nm high")
    assert tpl.channel[1] - tpl.channel[0] == expected == 1275


def test_band_margin(rules):
    tpl = template()
    expected = r(rules, "li.1") // 2 + r(rules, "li.3") + r(rules, "li.5") - r(rules, "licon.5c")
    assert tpl.li_rail_width == r(rules, "li.1")
    assert tpl.band_margin == expected
    assert tpl.n_band[0] == expected
    assert tpl.p_band[1] == tpl.height - expected


def test_bands_meet_the_channel():
    tpl = template()
    assert tpl.n_band[1] == tpl.channel[0]
    assert tpl.channel[1] == tpl.p_band[0]

    # Check the 2:3 split on the 5 nm grid
    n_height = tpl.n_band[1] - tpl.n_band[0]
    p_height = tpl.p_band[1] - tpl.p_band[0]
    assert n_height % 5 == 0
    assert abs(n_height - (n_height + p_height) * 2 / 5) <= 2.5


def test_contact_tracks(rules):
    tpl = template()
    size, space = r(rules, "licon.1"), r(rules, "licon.2")
    first = tpl.channel[0] + r(rules, "licon.14")
    assert len(tpl.contact_tracks) == CONTACT_TRACKS == 3
    for k, (y0, y1) in enumerate(tpl.contact_tracks):
        assert y0 == first + k * (size + space)
        assert y1 - y0 == size
        assert tpl.track_y(k) == (y0, y1)


def test_well_edge_inside_its_window(rules):
    tpl = template()
    window = (tpl.n_band[1] + r(rules, "diff/tap.9"), tpl.p_band[0] - r(rules, "diff/tap.8"))
    print(f"n-well edge {tpl.nwell_bottom} in {window}")
    assert tpl.nwell_window == window
    assert window[0] <= tpl.nwell_bottom <= window[1]
    assert tpl.nwell_bottom == tpl.hvtp_bottom == tpl.nsdm_top == WELL_EDGE
    assert tpl.p_band[0] - tpl.hvtp_bottom >= r(rules, "hvtp.3")


def test_psdm_clears_top_track(rules):
    tpl = template()
    assert tpl.psdm_bottom == tpl.p_band[0] - r(rules, "psd.5a")
    assert tpl.psdm_bottom - tpl.contact_tracks[-1][1] >= r(rules, "licon.9")


def test_latchup_reach():
    assert template().latchup_reach == 15000


def test_sites_round_up():
    tpl = template()
    assert tpl.sites(460) == 1
    assert tpl.sites(465) == 2
    assert tpl.sites(920) == 2


# Well window limits, in nm past the current template
@pytest.mark.parametrize("name, limit, message", [
    ("diff/tap.9", lambda tpl: WELL_EDGE - tpl.n_band[1], "outside"),
    ("diff/tap.8", lambda tpl: tpl.p_band[0] - WELL_EDGE, "outside"),
    ("hvtp.3", lambda tpl: tpl.p_band[0] - WELL_EDGE, "hvtp.3"),
])
def test_well_rules_at_and_past_limit(changed_rules, name, limit, message):
    edge = limit(template())
    changed_rules({name: edge / 1000})
    assert template().nwell_bottom == WELL_EDGE
    changed_rules({name: (edge + 5) / 1000})
    with pytest.raises(ValueError, match=message):
        template()


def test_changed_rule_moves_derived_coordinates(changed_rules):
    base = template()
    changed_rules({"licon.2": 0.175})
    moved = template()
    assert moved.channel[1] - moved.channel[0] == base.channel[1] - base.channel[0] + 10
    assert moved.contact_tracks[1][0] - moved.contact_tracks[0][0] == 345


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    template.cache_clear()
    try:
        with pytest.raises(PdkError, match="kit folder"):
            template()
    finally:
        template.cache_clear()


def test_pulldown_length_is_the_study_choice():
    points = read_points(Path(calm.template.__file__).with_name("data") / "pulldown.csv")
    chosen = nm(choose_length(points))
    length = pulldown_length()
    print(f"template pull-down length {length} nm, study rule on {len(points)} points picks {chosen} nm")
    assert length == chosen
    assert length % 5 == 0
    assert length >= nm(load_rules()["poly.1a"])


@pytest.mark.parametrize("text, error", [
    (None, FileNotFoundError),
    ('device = "sky130_fd_pr__nfet_01v8"\n', ValueError),
    ("length_um = \n", ValueError),
])
def test_pulldown_length_refuses_bad_study(monkeypatch, tmp_path, text, error):
    monkeypatch.setattr(calm.template, "__file__", str(tmp_path / "template.py"))
    if text is not None:
        (tmp_path / "data").mkdir()
        (tmp_path / "data" / "pulldown.toml").write_text(text)
    with pytest.raises(error):
        pulldown_length()
