import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = ["tt", "ss", "ff"]
TEMPS = [0, 70]
VDDS = [1.08, 1.32]


def make_run(folder, corners=CORNERS, samples=2, pulse="pulse_out.txt", command="trim_command.log"):
    """A run folder laid out as signoff sim writes it, from the case files."""
    (folder / ".signoff").parent.mkdir(parents=True, exist_ok=True)
    (folder / ".signoff").touch()
    for corner in corners:
        crossing = folder / "spec" / "pulse" / f"{corner}_temp_70_vdd_1.08"
        crossing.mkdir(parents=True)
        shutil.copy(CASES / "pulse_run.log", crossing / "run.log")
        shutil.copy(CASES / pulse, crossing / "pulse_out.txt")
        for temp in TEMPS:
            for vdd in VDDS:
                crossing = folder / "spec" / "noise" / f"{corner}_temp_{temp}_vdd_{vdd}"
                crossing.mkdir(parents=True)
                shutil.copy(CASES / "noise_run.log", crossing / "run.log")
        for sample in range(1, samples + 1):
            run = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            shutil.copy(CASES / command, run / "command.log")
    return folder


# single files
def test_known_figures():
    figures = plots.read_figures(CASES / "trim_command.log", ["untrimmed_e", "trimmed_e"])
    assert figures == {"untrimmed_e": 400.01, "trimmed_e": 454.39}
    assert plots.read_figures(CASES / "noise_run.log", ["enc_e"]) == {"enc_e": 60.914}


def test_meas_lines_are_not_figures():
    assert plots.read_figures(CASES / "pulse_run.log", ["baseline_v"]) == {"baseline_v": 0.599258}
    with pytest.raises(plots.PlotError, match="'top = ...'"):
        plots.read_figures(CASES / "pulse_run.log", ["top"])


def test_known_waveform():
    times, values = plots.read_waveform(CASES / "pulse_out.txt")
    assert len(times) == 12
    assert times[5] == 1.06e-6 and values[5] == 0.7090742
    assert times[-1] == 5.5e-6


@pytest.mark.parametrize("name, message", [
    ("pulse_out_cut.txt", "cut short"),
    ("pulse_out_one_column.txt", ":6: 1 columns"),
    ("pulse_out_garbled.txt", ":8: '6.04258OOOOOe-01' is not a number"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_waveform(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("trim_command_garbled.log", "'45l.39' is not a number"),
    ("trim_command_cut.log", "no 'trimmed_e = ...' line"),
    ("trim_command_twice.log", "'trimmed_e' printed 2 times"),
])
def test_bad_command_log_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figures(CASES / name, ["untrimmed_e", "trimmed_e"])


def test_failed_noise_run_fails():
    with pytest.raises(plots.PlotError, match="no 'enc_e = ...' line"):
        plots.read_figures(CASES / "noise_failed.log", ["enc_e"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_figures(tmp_path / "run.log", ["enc_e"])


def test_locked_rows():
    rows = plots.limits()
    assert rows == {"temps": [0, 70], "vdds": [1.08, 1.32], "enc_max": 80.0, "samples": 30}


# run folders
def test_run_read_back(tmp_path):
    run = make_run(tmp_path / "run")

    pulses = plots.pulse_set(run, CORNERS)
    times, values = pulses["ss"]
    assert times[0] == pytest.approx(0) and times[-1] == pytest.approx(5e-7)
    assert max(values) == pytest.approx(0.7090742 - 0.599258)

    enc = plots.noise_set(run, CORNERS, TEMPS, VDDS)
    assert len(enc) == 12 and enc["ff", 70, 1.32] == 60.914

    thresholds = plots.trim_set(run, CORNERS, 2)
    assert thresholds["tt"] == ([400.01, 400.01], [454.39, 454.39])


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path / "run", corners=["tt", "ss"])
    for read in (lambda: plots.pulse_set(run, CORNERS),
                 lambda: plots.noise_set(run, CORNERS, TEMPS, VDDS),
                 lambda: plots.trim_set(run, CORNERS, 2)):
        with pytest.raises(plots.PlotError, match="ff_") as error:
            read()
        assert "tt_" not in str(error.value) and "ss_" not in str(error.value)


def test_missing_sample_fails(tmp_path):
    run = make_run(tmp_path / "run", samples=2)
    with pytest.raises(plots.PlotError, match="tt_sample_3: missing"):
        plots.trim_set(run, CORNERS, 3)


def test_extra_sample_fails(tmp_path):
    run = make_run(tmp_path / "run", samples=3)
    with pytest.raises(plots.PlotError, match="tt_sample_3 beyond the 2 samples"):
        plots.trim_set(run, CORNERS, 2)


def test_short_waveform_fails(tmp_path):
    run = make_run(tmp_path / "run", pulse="pulse_out_short.txt")
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.pulse_set(run, CORNERS)


def test_folder_of_no_run_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / ".signoff").unlink()
    with pytest.raises(plots.PlotError, match="not the --out folder"):
        plots.noise_set(run, CORNERS, TEMPS, VDDS)


def test_garbled_run_writes_no_plot(tmp_path, capsys):
    run = make_run(tmp_path / "run", samples=30, command="trim_command_garbled.log")
    destination = tmp_path / "doc"
    assert plots.main([str(run), str(destination)]) == 1
    assert "45l.39" in capsys.readouterr().err
    assert not destination.exists()


def test_parsing_needs_no_matplotlib():
    # CI installs no matplotlib, so the script must read runs without it.
    code = ("import importlib.util, sys; "
            f"spec = importlib.util.spec_from_file_location('plots', {str(ROOT / 'scripts' / 'plots.py')!r}); "
            "module = importlib.util.module_from_spec(spec); spec.loader.exec_module(module); "
            "print('matplotlib' in sys.modules)")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"


def test_scans_read_back_and_fitted(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "scan.csv").write_text((CASES.parent / "scurve_rising.csv").read_text())
    scans = plots.scurve_set(tmp_path, ["tt", "ss"])
    charge, fraction, threshold, noise = scans["tt"]
    assert len(charge) == 51 and 0 <= fraction.min() and fraction.max() <= 1
    assert abs(threshold - 450) < 15 and abs(noise - 60) < 15


def test_missing_scan_corner_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "scan.csv").write_text((CASES.parent / "scurve_rising.csv").read_text())
    with pytest.raises(plots.PlotError, match="ff"):
        plots.scurve_set(tmp_path, ["tt", "ff"])
