"""Model bin check"""

import pytest

from calm import cells
from calm.models import ModelError, bin_of, check_size, device_bins

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def test_kit_bins_cover_the_library_sizes():
    bins = device_bins(NFET)
    print(f"{len(bins)} bins of {NFET}")
    assert min(entry.wmin_um for entry in bins) == 0.42
    assert min(entry.lmin_um for entry in bins) == 0.15


@pytest.mark.parametrize("device, width, length", [
    (NFET, 0.42, 0.18), (NFET, 0.65, 0.15), (PFET, 1.0, 0.5), (PFET, 0.42, 0.15), (NFET, 0.9, 0.495),
])
def test_sizes_with_a_bin_pass(device, width, length):
    check_size(device, width, length)


@pytest.mark.parametrize("device, width, length", [
    (NFET, 0.415, 0.18), (PFET, 0.415, 0.15), (NFET, 0.65, 0.145), (PFET, 1.0, 0.01),
])
def test_sizes_without_a_bin_fail(device, width, length):
    with pytest.raises(ModelError, match="no model bin"):
        check_size(device, width, length)


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="section 'nocorner'"):
        device_bins(NFET, "nocorner")


def test_generator_refuses_a_size_without_a_bin(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (cells.ROOT / "cells" / "calm_sc12t__inv_1.spice").read_text().replace("w=0.65", "w=0.40")
    (folder / "calm_sc12t__inv_1.spice").write_text(text)
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    with pytest.raises(cells.CellError, match="no model bin"):
        cells.build("inv_1")


@pytest.mark.parametrize("length, lower", [(0.18, 0.15), (0.185, 0.18), (0.25, 0.18), (0.15, 0.15)])
def test_edge_length_takes_the_lower_bin(length, lower):
    assert bin_of(NFET, 0.65, length).lmin_um == lower


@pytest.mark.parametrize("width, lower", [(1.0, 0.55), (1.005, 1.0), (0.55, 0.42)])
def test_edge_width_takes_the_lower_bin(width, lower):
    assert bin_of(PFET, width, 0.15).wmin_um == lower


@pytest.mark.parametrize("width, length", [(0.65, 0.181), (0.65, 0.501), (1.001, 0.15), (0.9, 0.499), (0.419, 0.15)])
def test_refuses_sizes_off_the_drawing_grid(width, length):
    with pytest.raises(ModelError, match="5 nm drawing grid"):
        bin_of(NFET, width, length)
