import pytest

from kaipixelcounter import spice


def test_fill_replaces_every_marker(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include <<header>>\nv1 a 0 <<level>>\n")
    assert spice.fill(template, {"header": "h.spice", "level": 0.5}) == "title\n.include h.spice\nv1 a 0 0.5\n"


def test_fill_with_a_marker_left_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nv1 a 0 <<level>>\n")
    with pytest.raises(spice.SpiceError, match="level"):
        spice.fill(template, {})


def test_project_deck_takes_the_corner_and_drops_its_own_cells(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("* pulse\n.include $ROOT/benches/core_sources.inc\n.include $ROOT/cells/core.sp\nx1 a b core\n")
    text = spice.project_deck(deck, "/run/header.spice", "/run/cells.spice", "/project")
    assert text.splitlines() == ["* pulse", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include /project/benches/core_sources.inc", "x1 a b core"]


def test_figures_take_the_last_value():
    log = "gain_uv_per_e = 70.1\nnoise = 3e-3\ngain_uv_per_e = 71.2\nbase = 5.9e-01 from= 1e-6\n"
    assert spice.figures(log) == {"gain_uv_per_e": 71.2, "noise": 3e-3}
    with pytest.raises(spice.SpiceError):
        spice.figure(log, "enc_e")


def test_table_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1e-9 1.1\n")
    with pytest.raises(spice.SpiceError):
        spice.table(path, 3)
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "none.txt", 3)


def test_run_returns_the_log(tmp_path):
    text = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n"
    assert spice.figure(spice.run(text, tmp_path, "divider"), "half") == pytest.approx(0.75)


def test_run_fails_on_an_ngspice_error(tmp_path):
    text = "broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nlet half = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, "broken")
