import subprocess
import sys
from pathlib import Path

import pytest

from kaipixelcounter import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(capsys, *args):
    status = trim.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table(out):
    """Code, trimmed threshold and clamp flag of each pixel line."""
    rows = []
    for line in out.splitlines():
        fields = line.split()
        if fields and fields[0].isdigit():
            rows.append((int(fields[3]), float(fields[5]), "clamped" in line))
    return rows


# codes
def test_known_codes():
    assert trim.trim_code(519.3, 23.1) == (19, False)
    assert trim.trim_code(450.0, 23.1) == (16, False)
    assert trim.trim_code(404.0, 23.1) == (14, False)


def test_a_higher_code_lowers_the_threshold():
    code, _ = trim.trim_code(519.3, 23.1)
    assert trim.trimmed_threshold(519.3, 23.1, code) == pytest.approx(450.0)
    assert trim.trimmed_threshold(519.3, 23.1, code + 1) < trim.trimmed_threshold(519.3, 23.1, code)


def test_a_tie_goes_to_the_lower_code():
    assert trim.trim_code(450.0 + 23.1 / 2, 23.1) == (16, False)


def test_codes_out_of_range_are_clamped():
    assert trim.trim_code(900.0, 23.1) == (31, True)
    assert trim.trim_code(50.0, 23.1) == (0, True)
    assert trim.trim_code(450.0 + 15 * 23.1, 23.1) == (31, False)
    assert trim.trim_code(450.0 - 16 * 23.1, 23.1) == (0, False)


@pytest.mark.parametrize("step", [0.0, -23.1, float("nan"), float("inf")])
def test_a_step_that_is_not_positive_is_refused(step):
    with pytest.raises(trim.TrimError):
        trim.trim_code(500.0, step)


# command
def test_known_answer_from_a_list(capsys):
    status, out, _ = run(capsys, CASES / "trim_known.txt", "--step", 23.1)
    assert status == 0
    assert table(out) == [(19, pytest.approx(450.0), False), (16, pytest.approx(450.0), False)]
    assert "pixels = 2" in out


@pytest.mark.parametrize("name, codes", [("trim_high_first.txt", [19, 14]), ("trim_low_first.txt", [14, 19])])
def test_unequal_thresholds_in_both_orders(capsys, name, codes):
    status, out, _ = run(capsys, CASES / name, "--step", 23.1)
    assert status == 0
    assert [row[0] for row in table(out)] == codes


def test_another_target(capsys):
    status, out, _ = run(capsys, CASES / "trim_known.txt", "--step", 23.1, "--target", 496.2)
    assert status == 0
    assert [row[0] for row in table(out)] == [17, 14]


def test_clamped_pixels_are_flagged(capsys):
    status, out, _ = run(capsys, CASES / "trim_clamped.txt", "--step", 23.1)
    assert status == 0
    rows = table(out)
    assert [(code, flag) for code, _, flag in rows] == [(31, True), (0, True), (16, False)]
    assert rows[0][1] == pytest.approx(900.0 - 15 * 23.1)
    assert "clamped = 2" in out


def test_each_sample_of_the_bench_output_uses_its_own_step(capsys):
    status, out, _ = run(capsys, CASES / "trim_bench_output.txt")
    assert status == 0
    assert table(out) == [(19, pytest.approx(444.0), False), (13, pytest.approx(452.8), False)]


def test_a_given_step_replaces_the_measured_one(capsys):
    status, out, _ = run(capsys, CASES / "trim_bench_output.txt", "--step", 11.4)
    assert status == 0
    assert [row[0] for row in table(out)] == [21, 10]


def test_several_files_in_order(capsys):
    status, out, _ = run(capsys, CASES / "trim_bench_output.txt", CASES / "trim_known.txt", "--step", 23.1)
    assert status == 0
    assert "pixels = 4" in out


# bad input
def test_a_garbled_line_fails(capsys):
    status, out, err = run(capsys, CASES / "trim_garbled.txt", "--step", 23.1)
    assert status != 0
    assert "trim_garbled.txt:2" in err and "45l.0" in err
    assert out == ""


def test_a_bench_sample_without_a_step_fails(capsys):
    status, out, err = run(capsys, CASES / "trim_bench_no_step.txt")
    assert status != 0
    assert "lsb_e" in err
    assert out == ""


def test_a_list_without_a_step_fails(capsys):
    status, out, err = run(capsys, CASES / "trim_known.txt")
    assert status != 0
    assert "--step" in err
    assert out == ""


def test_a_missing_file_fails(capsys):
    status, out, err = run(capsys, CASES / "trim_nothing.txt", "--step", 23.1)
    assert status != 0
    assert "cannot read" in err
    assert out == ""


def test_an_empty_file_fails(tmp_path, capsys):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n# no pixel\n")
    status, _, err = run(capsys, empty, "--step", 23.1)
    assert status != 0
    assert "no pixel" in err


def test_the_module_runs_and_exits_non_zero_on_bad_input():
    good = subprocess.run([sys.executable, "-m", "kaipixelcounter.trim", str(CASES / "trim_known.txt"),
                           "--step", "23.1"], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "pixels = 2" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "kaipixelcounter.trim", str(CASES / "trim_garbled.txt"),
                          "--step", "23.1"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "45l.0" in bad.stderr
