import math
from pathlib import Path

import numpy as np
import pytest

from kaipixelcounter import scurve

CASES = Path(__file__).parent / "cases"
# scurve_rising.csv: 100 pulses a step from 200 to 700 e-, hits rounded from an erf of mean 450 e- and sigma 60 e-
MEAN, SIGMA = 450.0, 60.0


def test_case_file_follows_its_error_function():
    charge, pulses, hits = scurve.read_scan(CASES / "scurve_rising.csv")
    assert np.all(np.abs(hits - pulses * scurve.occupancy(charge, MEAN, SIGMA)) <= 0.5)


# fit
def test_fit_recovers_threshold_and_noise():
    threshold, noise, residual = scurve.fit(*scurve.read_scan(CASES / "scurve_rising.csv"))
    assert threshold == pytest.approx(MEAN, abs=2)
    assert noise == pytest.approx(SIGMA, rel=0.03)
    assert residual < 0.005


def test_fit_is_the_same_for_a_scan_in_either_order():
    rising = scurve.fit(*scurve.read_scan(CASES / "scurve_rising.csv"))
    falling = scurve.fit(*scurve.read_scan(CASES / "scurve_descending.csv"))
    assert falling == pytest.approx(rising, rel=1e-9)


def test_fit_of_a_narrow_curve():
    charge = np.arange(300, 600, 5.0)
    pulses = np.full(charge.size, 1000)
    hits = np.round(pulses * scurve.occupancy(charge, 420, 12)).astype(int)
    threshold, noise, _ = scurve.fit(charge, pulses, hits)
    assert threshold == pytest.approx(420, abs=1)
    assert noise == pytest.approx(12, rel=0.05)


def test_fit_refuses_a_curve_that_falls_with_charge():
    charge, pulses, hits = scurve.read_scan(CASES / "scurve_rising.csv")
    with pytest.raises(scurve.ScanError):
        scurve.fit(charge, pulses, pulses - hits)


def test_fit_refuses_a_scan_that_never_reaches_full_occupancy():
    charge, pulses, hits = scurve.read_scan(CASES / "scurve_rising.csv")
    keep = charge < 440
    with pytest.raises(scurve.ScanError):
        scurve.fit(charge[keep], pulses[keep], hits[keep])


# scan files
def test_truncated_scan_fails():
    with pytest.raises(scurve.ScanError):
        scurve.read_scan(CASES / "scurve_truncated.csv")


def test_scan_missing_whole_rows_fails(tmp_path):
    lines = (CASES / "scurve_rising.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(scurve.ScanError):
        scurve.read_scan(path)


def test_scan_with_more_hits_than_pulses_fails(tmp_path):
    lines = (CASES / "scurve_rising.csv").read_text().splitlines()
    lines[-1] = "0.056000,700.00,100,101"
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(scurve.ScanError):
        scurve.read_scan(path)


def test_missing_scan_fails(tmp_path):
    with pytest.raises(scurve.ScanError):
        scurve.read_scan(tmp_path / "none.csv")


def test_written_scan_reads_back(tmp_path):
    path = tmp_path / "scan.csv"
    scurve.write_scan(path, "ss", [0.01, 0.02], [125.3, 250.6], [100, 100], [3, 97])
    charge, pulses, hits = scurve.read_scan(path)
    assert charge.tolist() == [125.3, 250.6] and hits.tolist() == [3, 97] and pulses.tolist() == [100, 100]


# VCAL range
def test_range_of_the_datasheet_scan():
    steps = scurve.parse_range("0.010:0.100:0.001")
    assert len(steps) == 91 and steps[0] == 0.010 and steps[-1] == 0.100


@pytest.mark.parametrize("text", ["0.1:0.01:0.001", "0.01:0.1:0", "0.01:0.1:-0.001", "a:b:c", "0.01:0.1",
                                  "0:0.1:0.01", "0.01:0.5:0.01", "0.01:0.02:0.01", "nan:0.1:0.001"])
def test_bad_ranges_fail(text):
    with pytest.raises(scurve.ScanError):
        scurve.parse_range(text)


# command line
def test_unknown_corner_fails(capsys):
    assert scurve.main(["--corner", "nokit"]) == 1
    assert "not defined" in capsys.readouterr().err


def test_bad_range_fails_before_any_run(capsys, tmp_path):
    assert scurve.main(["--corner", "ss", "--vcal", "0.1:0.01:0.001", "--out", str(tmp_path)]) == 1
    assert "--vcal" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_truncated_scan_fails_on_the_command_line(capsys):
    assert scurve.main(["--scan", str(CASES / "scurve_truncated.csv")]) == 1
    assert "scurve:" in capsys.readouterr().err


def test_scan_file_is_fitted_on_the_command_line(capsys):
    assert scurve.main(["--scan", str(CASES / "scurve_rising.csv")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["threshold_e"]) == pytest.approx(MEAN, abs=2)


def test_corners_are_the_projects():
    assert scurve.corners() == ["tt", "ss", "ff"]


# hit counting
def hit_record(fires, period=500e-9, width=80e-9, high=1.2, step=1e-9):
    time = np.arange(0, len(fires) * period + period, step)
    hit = np.zeros_like(time)
    edges = 200e-9 + period * np.arange(len(fires))
    for edge, count in zip(edges, fires):
        for index in range(count):
            start = edge + 20e-9 + index * 120e-9
            hit[(time >= start) & (time < start + width)] = high
    return time, hit, edges


def test_hits_are_counted_per_pulse():
    time, hit, edges = hit_record([0, 1, 1, 0, 2, 1])
    fired, doubles = scurve.count_hits(time, hit, 0.6, edges)
    assert fired.tolist() == [0, 1, 1, 0, 1, 1]
    assert doubles == 1


def test_vcal_source_steps_and_edges(tmp_path):
    edges, stop = scurve.vcal_source(tmp_path / "vcal.inc", [0.01, 0.02], 3)
    assert len(edges) == 6
    assert edges[1] - edges[0] == pytest.approx(scurve.PERIOD)
    assert stop == pytest.approx(scurve.LEAD + 6 * scurve.PERIOD)
    text = (tmp_path / "vcal.inc").read_text()
    assert text.count("0.020000") == 6 and text.count("0.010000") == 6
