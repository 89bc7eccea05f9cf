"""12-track cell template"""

import math
from dataclasses import dataclass
from functools import lru_cache

from .geometry import nm
from .rules import load_rules

LIBRARY = "calm_sc12t"
SITE = "calm12t"
TRACK = 340
TRACKS = 12
SITE_WIDTH = 460
RAIL_WIDTH = 480
IMPLANT_OVERHANG = 190
WELL_EDGE = 2000
CONTACT_TRACKS = 3


def full_name(short):
    return f"{LIBRARY}__{short}"


@dataclass(frozen=True)
class Template:
    """Every template coordinate, in nm, with the rules it comes from."""

    height: int
    site_width: int
    rail_width: int
    li_rail_width: int
    band_margin: int
    n_band: tuple
    channel: tuple
    p_band: tuple
    contact_tracks: tuple
    nwell_bottom: int
    nwell_window: tuple
    hvtp_bottom: int
    nsdm_top: int
    psdm_bottom: int
    implant_overhang: int
    ptap: tuple
    ntap: tuple
    pin_tracks: tuple
    latchup_reach: int
    derivation: dict

    def track_y(self, index):
        return self.contact_tracks[index]

    def sites(self, width):
        return math.ceil(width / self.site_width)


def _rule(rules, name):
    return nm(rules[name])


@lru_cache(maxsize=None)
def template():
    rules = load_rules()
    height = TRACKS * TRACK
    li_rail = _rule(rules, "li.1")
    contact = _rule(rules, "licon.1")
    contact_space = _rule(rules, "licon.2")

    # Place drain li one li space off the rail
    margin = li_rail // 2 + _rule(rules, "li.3") + _rule(rules, "li.5") - _rule(rules, "licon.5c")

    # Stack three poly-contact tracks in the channel
    channel_height = (_rule(rules, "licon.14") + CONTACT_TRACKS * contact
                      + (CONTACT_TRACKS - 1) * contact_space
                      + _rule(rules, "licon.9") + _rule(rules, "psd.5a"))

    # Split the rest between N and P bands at 2:3
    bands = height - 2 * margin - channel_height
    n_height = round(bands * 2 / 5 / 5) * 5
    n_band = (margin, margin + n_height)
    channel = (n_band[1], n_band[1] + channel_height)
    p_band = (channel[1], height - margin)

    first = channel[0] + _rule(rules, "licon.14")
    tracks = tuple((first + k * (contact + contact_space), first + k * (contact + contact_space) + contact)
                   for k in range(CONTACT_TRACKS))

    # Keep the well edge inside its legal window
    window = (n_band[1] + _rule(rules, "diff/tap.9"), p_band[0] - _rule(rules, "diff/tap.8"))
    if not window[0] <= WELL_EDGE <= window[1]:
        raise ValueError(f"n-well edge {WELL_EDGE} nm lies outside {window}")
    if p_band[0] - WELL_EDGE < _rule(rules, "hvtp.3"):
        raise ValueError("hvtp does not enclose the P band by hvtp.3")

    psdm_bottom = p_band[0] - _rule(rules, "psd.5a")

    # Place the tap cell's taps under their reversed implants
    ptap = (IMPLANT_OVERHANG + _rule(rules, "psd.5a"), n_band[1])
    ntap = (WELL_EDGE + _rule(rules, "nsdm.1") + _rule(rules, "nsd.5a"),
            height - IMPLANT_OVERHANG - _rule(rules, "nsd.5a"))
    if ntap[0] - WELL_EDGE < _rule(rules, "diff/tap.10"):
        raise ValueError("n-well does not enclose the N tap by diff/tap.10")

    pin_tracks = tuple(TRACK // 2 + TRACK * j for j in range(TRACKS))
    derivation = {
        "height": "12 tracks of 0.34 um",
        "site_width": "kit routing pitch 0.46 um",
        "rail_width": "met1 rail width of the kit's cells",
        "li_rail_width": "li.1",
        "band_margin": "li rail half width + li.3 + li.5 - licon.5c",
        "n_band": "band margin to channel bottom",
        "channel": "licon.14 + 3 licon.1 + 2 licon.2 + licon.9 + psd.5a",
        "p_band": "channel top to height less band margin",
        "contact_tracks": "licon.14 above the N band, then licon.1 + licon.2 pitch",
        "nwell_bottom": "inside N band top + diff/tap.9 and P band bottom - diff/tap.8",
        "psdm_bottom": "P band bottom - psd.5a, licon.9 above the top contact track",
        "latchup_reach": "LU.2 grow chain plus half of licon.1",
        "ptap": "implant overhang + psd.5a to the N band top",
        "ntap": "n-well edge + nsdm.1 + nsd.5a to the top less overhang and nsd.5a",
    }
    return Template(
        height=height,
        site_width=SITE_WIDTH,
        rail_width=RAIL_WIDTH,
        li_rail_width=li_rail,
        band_margin=margin,
        n_band=n_band,
        channel=channel,
        p_band=p_band,
        contact_tracks=tracks,
        nwell_bottom=WELL_EDGE,
        nwell_window=window,
        hvtp_bottom=WELL_EDGE,
        nsdm_top=WELL_EDGE,
        psdm_bottom=psdm_bottom,
        implant_overhang=IMPLANT_OVERHANG,
        ptap=ptap,
        ntap=ntap,
        pin_tracks=pin_tracks,
        latchup_reach=nm(rules.latchup_reach_um("LU.2")),
        derivation=derivation,
    )


def pulldown_length():
    """Library pull-down length from the committed study result."""
    import tomllib
    from pathlib import Path

    path = Path(__file__).with_name("data") / "pulldown.toml"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python -m calm.study.pulldown")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    if "length_um" not in data:
        raise ValueError(f"{path} has no length_um")
    return nm(data["length_um"])
