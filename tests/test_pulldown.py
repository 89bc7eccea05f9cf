"""Pull-down length study tests"""

import math
from pathlib import Path

import pytest

from calm import pdk
from calm.spice import SpiceError, parse_output, run_deck
from calm.study import pulldown
from calm.study.pulldown import (Bench, Point, StudyError, bench_deck, choose_length,
                                 fall_from_wave, falling_crossing, fitted_lengths, read_points,
                                 read_wave, run_session, sweep_lengths)

CASES = Path(__file__).parent / "cases" / "spice"
CHECK_LENGTHS = [0.17, 0.18]


def points_for(table):
    """Points from {length: (leakage at 125 C, delay at 25 C, delay at 125 C)}."""
    points = []
    for length, (leakage, cold_delay, hot_delay) in table.items():
        points.append(Point(length, 25, leakage / 100, 2.7, cold_delay))
        points.append(Point(length, 125, leakage, 62.0, hot_delay))
    return points


# Model bins

def test_fitted_lengths_of_the_kit():
    fitted = fitted_lengths(pdk.spice_lib(), 0.65, 0.15, 0.50)
    print(f"fitted lengths {fitted}")
    assert fitted == [0.15, 0.18, 0.25, 0.50]


def test_fitted_lengths_follow_the_width():
    library = CASES / "bins" / "models.lib.spice"
    assert fitted_lengths(library, 0.65, 0.15, 0.50) == [0.15, 0.22]
    assert fitted_lengths(library, 2.0, 0.15, 0.50) == [0.33]


@pytest.mark.parametrize("width, fitted", [(1.0, [0.15, 0.22]), (0.995, [0.15, 0.22]), (1.005, [0.33])])
def test_fitted_lengths_at_a_width_edge_take_the_lower_bin(width, fitted):
    print(f"W = {width} um on the bins fixture")
    assert fitted_lengths(CASES / "bins" / "models.lib.spice", width, 0.15, 0.50) == fitted


def test_fitted_lengths_refuse_a_garbled_bin():
    with pytest.raises(StudyError, match="lacks"):
        fitted_lengths(CASES / "bins" / "models.lib.spice", 0.65, 0.15, 0.50, corner="ss")


def test_fitted_lengths_refuse_an_unreadable_number(tmp_path):
    text = (CASES / "bins" / "fet.spice").read_text().replace("lmax = 2.2e-07", "lmax = 2.2e-0.7")
    (tmp_path / "fet.spice").write_text(text)
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.include fet.spice\n.endl tt\n")
    with pytest.raises(StudyError, match="unreadable lmax"):
        fitted_lengths(library, 0.65, 0.15, 0.50)


def test_fitted_lengths_refuse_a_missing_section():
    with pytest.raises(StudyError, match="nocorner"):
        fitted_lengths(CASES / "bins" / "models.lib.spice", 0.65, 0.15, 0.50, corner="nocorner")


def test_fitted_lengths_refuse_a_missing_file(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.include absent.spice\n.endl tt\n")
    with pytest.raises(StudyError, match="missing"):
        fitted_lengths(library, 0.65, 0.15, 0.50)


def test_sweep_takes_the_grid_and_the_fitted_lengths():
    lengths = sweep_lengths([0.15, 0.155, 0.5])
    assert lengths[0] == 0.15 and lengths[-1] == 0.5
    assert 0.155 in lengths and 0.33 in lengths
    assert len(lengths) == 37


# gmin guard on the study's own results

def printed_session(low16, high16):
    """ngspice output of one length, the 1e-16 S figures given against 1.0 and 2.0 pW."""
    return (f"low15_0 = 1.000e-12\nhigh15_0 = 2.000e-12\nlow16_0 = {low16:.4e}\n"
            f"high16_0 = {high16:.4e}\nfall_0 = 4.86e-11\n")


@pytest.mark.parametrize("low16, high16", [
    (1.04e-12, 2.0e-12), (0.96e-12, 2.0e-12), (1.0e-12, 2.08e-12), (1.0e-12, 1.92e-12),
])
def test_study_keeps_a_figure_that_moves_under_five_percent(monkeypatch, tmp_path, low16, high16):
    monkeypatch.setattr(pulldown, "run_deck", lambda text, workdir, timeout_s: parse_output(
        printed_session(low16, high16)))
    (point,) = run_session([0.18], 25, tmp_path / "run")
    print(f"kept {point.leak_low_pw} pW and {point.leak_high_pw} pW")
    assert (point.leak_low_pw, point.leak_high_pw) == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("low16, high16", [
    (1.06e-12, 2.0e-12), (0.94e-12, 2.0e-12), (1.0e-12, 2.12e-12), (1.0e-12, 1.88e-12),
])
def test_study_refuses_a_figure_that_moves_six_percent(monkeypatch, tmp_path, low16, high16):
    monkeypatch.setattr(pulldown, "run_deck", lambda text, workdir, timeout_s: parse_output(
        printed_session(low16, high16)))
    with pytest.raises(SpiceError, match="depends on gmin"):
        run_session([0.18], 25, tmp_path / "run")


def test_study_refuses_a_missing_check_figure(monkeypatch, tmp_path):
    text = printed_session(1.0e-12, 2.0e-12).replace("low16_0", "other")
    monkeypatch.setattr(pulldown, "run_deck", lambda text_, workdir, timeout_s: parse_output(text))
    with pytest.raises(SpiceError, match="low16_0"):
        run_session([0.18], 25, tmp_path / "run")


# Choice rule

def test_choice_takes_lower_leakage():
    first = points_for({0.15: (40.0, 50.0, 60.0), 0.16: (30.0, 51.0, 61.0), 0.17: (35.0, 52.0, 62.0)})
    assert choose_length(first) == 0.16
    second = points_for({0.15: (40.0, 50.0, 60.0), 0.16: (35.0, 51.0, 61.0), 0.17: (30.0, 52.0, 62.0)})
    assert choose_length(second) == 0.17


def test_choice_breaks_ties_to_shorter_length():
    table = points_for({0.15: (40.0, 50.0, 60.0), 0.16: (30.0, 51.0, 61.0), 0.17: (30.0, 52.0, 62.0)})
    assert choose_length(table) == 0.16
    table = points_for({0.15: (30.0, 50.0, 60.0), 0.16: (30.0, 51.0, 61.0)})
    assert choose_length(table) == 0.15


@pytest.mark.parametrize("cold, hot, expected", [
    (54.99, 60.0, 0.20),
    (55.01, 60.0, 0.16),
    (50.0, 65.99, 0.20),
    (50.0, 66.01, 0.16),
])
def test_choice_limits_delay_at_both_temperatures(cold, hot, expected):
    print(f"delay at 0.20 um: {cold} ps at 25 C, {hot} ps at 125 C")
    table = points_for({0.15: (40.0, 50.0, 60.0), 0.16: (35.0, 51.0, 61.0), 0.20: (10.0, cold, hot)})
    assert choose_length(table) == expected


def test_choice_needs_the_reference_length():
    with pytest.raises(StudyError, match="reference"):
        choose_length(points_for({0.16: (35.0, 51.0, 61.0), 0.17: (30.0, 52.0, 62.0)}))


def test_choice_needs_both_temperatures():
    points = [point for point in points_for({0.15: (40.0, 50.0, 60.0), 0.16: (30.0, 51.0, 61.0)})
              if not (point.length_um == 0.16 and point.temp_c == 25)]
    with pytest.raises(StudyError, match="no figures"):
        choose_length(points)


def test_choice_refuses_a_missing_figure():
    points = points_for({0.15: (40.0, 50.0, 60.0), 0.16: (math.nan, 51.0, 61.0)})
    with pytest.raises(StudyError, match="non-finite"):
        choose_length(points)


# Committed study results

def test_points_survive_a_round_trip(tmp_path):
    points = points_for({0.15: (40.0, 50.0, 60.0), 0.18: (30.5, 51.25, 61.75)})
    pulldown.write_csv(points, tmp_path / "points.csv", fitted=[0.15])
    read = read_points(tmp_path / "points.csv")
    assert sorted(read, key=lambda point: (point.length_um, point.temp_c)) == \
        sorted(points, key=lambda point: (point.length_um, point.temp_c))
    assert choose_length(read) == 0.18


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.18,125", "0.18,hot"), "unreadable row"),
    (lambda text: text.replace(",51.25", ""), "unreadable row"),
    (lambda text: text.replace("fall_delay_ps", "fall_ps"), "header"),
    (lambda text: "# comment only\n", "header"),
    (lambda text: text + text.splitlines()[-1] + "\n", "twice"),
])
def test_points_refuse_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "points.csv"
    pulldown.write_csv(points_for({0.15: (40.0, 50.0, 60.0), 0.18: (30.5, 51.25, 61.75)}), path, [0.15])
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError, match=message):
        read_points(path)


def test_points_refuse_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_points(tmp_path / "absent.csv")


# Second reading of the fall delay

def test_falling_crossing_interpolates():
    assert falling_crossing([0.0, 1.0, 2.0], [1.8, 1.8, 0.0], 0.9) == pytest.approx(1.5)


def test_falling_crossing_refuses_a_rising_edge():
    with pytest.raises(StudyError, match="no falling edge"):
        falling_crossing([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.9)


def test_read_wave_refuses_garbled_file(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text(" 0.0 1.8\n 1e-12 1.7x\n")
    with pytest.raises(StudyError, match="unreadable"):
        read_wave(wave)


def test_read_wave_refuses_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_wave(tmp_path / "absent.txt")


# Hand checks at one length

@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulldown") / "session"
    print(f"running the bench at L = {CHECK_LENGTHS} um, 25 C")
    points = run_session(CHECK_LENGTHS, 25, folder, waves=True)
    return folder, points


def test_input_low_leakage_matches_lone_nfet(session, tmp_path):
    folder, points = session
    index = CHECK_LENGTHS.index(0.18)
    bench = Bench()
    text = (CASES / "lone_nfet_off.spice").read_text()
    for key, value in (("SPICE_LIB", pdk.spice_lib()), ("TEMP", 25),
                       ("WIDTH", bench.pulldown_w_um), ("LENGTH", 0.18)):
        text = text.replace(f"@{key}@", str(value))
    lone_pw = run_deck(text, tmp_path / "lone")["lone"] * 1e12
    inverter_pw = points[index].leak_low_pw
    print(f"input-low leakage {inverter_pw:.4g} pW, lone nfet {lone_pw:.4g} pW")
    assert inverter_pw == pytest.approx(lone_pw, rel=0.10)

    # Check the session moved to the next model bin, which differs by more than the tolerance
    other_pw = points[CHECK_LENGTHS.index(0.17)].leak_low_pw
    assert abs(other_pw - lone_pw) > 0.10 * lone_pw


def test_fall_delay_matches_waveform(session):
    folder, points = session
    for index, point in enumerate(points):
        from_wave = fall_from_wave(folder / f"wave_{index}.txt")
        print(f"L = {point.length_um} um: measure {point.fall_ps:.3f} ps, waveform {from_wave:.3f} ps")
        assert point.fall_ps == pytest.approx(from_wave, rel=0.02)


def test_rising_output_is_refused_as_fall(session, tmp_path):
    folder, points = session
    times, values = read_wave(folder / "wave_0.txt")
    inverted = tmp_path / "inverted.txt"
    inverted.write_text("".join(f"{time} {1.8 - value}\n" for time, value in zip(times, values)))
    with pytest.raises(StudyError, match="no falling edge"):
        fall_from_wave(inverted)


def test_bench_refuses_swapped_edge(tmp_path):
    text = bench_deck([0.18], 25)
    assert text.count("fall=1") == 1
    with pytest.raises(SpiceError, match="failed"):
        run_deck(text.replace("fall=1", "rise=1"), tmp_path / "run")


def test_plan_keeps_every_length_once():
    lengths = sweep_lengths([0.15, 0.18, 0.25, 0.5])
    for jobs in (1, 2, 3, 4, 8):
        sessions = pulldown.plan_sessions(lengths, (25, 125), jobs)
        for temp in (25, 125):
            chunked = sorted(length for session_temp, chunk in sessions if session_temp == temp
                             for length in chunk)
            assert chunked == lengths
