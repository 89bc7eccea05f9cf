# Channel track case: a poly contact on each of the three tracks
kind = "cells"
kit = "sky130"
name = "channel_tracks"

[library]
cells = ["calm_case__tracks", "calm_sc12t__tapvpwrvgnd_1"]
layout = "build/cases/channel_tracks/{cell}.gds"
schematic = "tests/cases/channel_tracks/{cell}.spice"
lef = ["build/cases/channel_tracks/{cell}.lef", "build/cases/channel_tracks/calm12t.lef"]
tap = "calm_sc12t__tapvpwrvgnd_1"

[[cell]]
name = "calm_case__tracks"
ports = "A0 A1 A2 VGND VNB VPB VPWR Y0 Y1 Y2"
schematic = "tests/cases/channel_tracks/calm_case__tracks.spice"

[[cell]]
name = "calm_sc12t__tapvpwrvgnd_1"
ports = "VGND VPWR"
schematic = "cells/calm_sc12t__tapvpwrvgnd_1.spice"
