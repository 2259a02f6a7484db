import numpy as np
import pytest

from kaipixelcounter import lfsr, post
from kaipixelcounter.readout import ReadoutError

PERIOD = 20e-9
VDD = 1.2


def serial(words_bits, start, step=0.5e-9):
    """CLK and one data line per entry, each bit set half a period before its rising edge."""
    clocks = len(next(iter(words_bits.values())))
    time = np.arange(0, start + (clocks + 2) * PERIOD, step)
    phase = (time - start) / PERIOD
    clock = np.where((phase >= 0) & (phase < clocks) & ((phase % 1) < 0.5), VDD, 0.0)
    columns = {"time": time, "v(clk)": clock}
    for name, bits in words_bits.items():
        index = np.clip(np.floor(phase + 0.5).astype(int), 0, clocks - 1)
        columns[name] = np.where(np.array(bits)[index] == 1, VDD, 0.0)
    return columns


def bits_of(count):
    state = lfsr.count_to_state(count)
    return [(state >> (14 - index)) & 1 for index in range(15)]


def test_channel_count_known_answer():
    columns = serial({"v(sout)": bits_of(64)}, start=100e-9)
    assert post.channel_count(columns, 50e-9) == 64


def test_channel_count_catches_off_by_one_and_bit_order():
    assert post.channel_count(serial({"v(sout)": bits_of(63)}, 100e-9), 50e-9) == 63
    reversed_bits = bits_of(64)[::-1]
    assert post.channel_count(serial({"v(sout)": reversed_bits}, 100e-9), 50e-9) != 64


def test_channel_count_needs_fifteen_clocks():
    columns = serial({"v(sout)": bits_of(64)[:14]}, start=100e-9)
    with pytest.raises(ReadoutError):
        post.channel_count(columns, 50e-9)


def quiet_columns(preload, shifted, readback, sout_pattern):
    """Three bursts: preload on SIN, a shifted pattern, and the read-back on SOUT."""
    first = serial({"v(sin)": preload, "v(sout)": [0] * 15}, start=100e-9)
    second = serial({"v(sin)": shifted, "v(sout)": sout_pattern}, start=0.6e-6)
    third = serial({"v(sin)": [0] * 15, "v(sout)": readback}, start=6e-6)
    pieces = [window for window in (
        post.window(first, 0, 0.45e-6), post.window(second, 0.5e-6, 5.9e-6), post.window(third, 5.95e-6))]
    return {name: np.concatenate([piece[name] for piece in pieces]) for name in first}


def test_quiet_counts_added_since_preload():
    pattern = [0, 1, 1, 0, 1, 0, 0] * 5
    sout = [0] * 15 + pattern[:-15]
    columns = quiet_columns(bits_of(1000), pattern, bits_of(1003), sout)
    count, errors, preload = post.quiet_result(columns, (0, 0.45e-6), (0.5e-6, 5.9e-6), 5.95e-6, 35)
    assert (count, errors, preload) == (3, 0, 1000)


def test_quiet_unchanged_word_counts_zero_in_both_orders():
    pattern = [1, 0, 0, 1, 1, 1, 0] * 5
    sout = [0] * 15 + pattern[:-15]
    for low, high in ((200, 7000), (7000, 200)):
        columns = quiet_columns(bits_of(low), pattern, bits_of(low), sout)
        assert post.quiet_result(columns, (0, 0.45e-6), (0.5e-6, 5.9e-6), 5.95e-6, 35)[0] == 0
        columns = quiet_columns(bits_of(low), pattern, bits_of(high), sout)
        assert post.quiet_result(columns, (0, 0.45e-6), (0.5e-6, 5.9e-6), 5.95e-6, 35)[0] == (high - low) % lfsr.PERIOD


def test_quiet_stuck_sout_is_a_pattern_error():
    pattern = [0, 1, 1, 0, 1, 0, 0] * 5
    columns = quiet_columns(bits_of(1000), pattern, bits_of(1000), [0] * 35)
    _, errors, _ = post.quiet_result(columns, (0, 0.45e-6), (0.5e-6, 5.9e-6), 5.95e-6, 35)
    assert errors == sum(pattern[:-15])


def test_quiet_constant_pattern_fails():
    columns = quiet_columns(bits_of(1000), [0] * 35, bits_of(1000), [0] * 35)
    with pytest.raises(ReadoutError):
        post.quiet_result(columns, (0, 0.45e-6), (0.5e-6, 5.9e-6), 5.95e-6, 35)


def test_operating_point_check():
    post.check_operating_point("op_ibias_mv = 0.01\nop_ikrum_mv = 0.2\n")
    with pytest.raises(ReadoutError):
        post.check_operating_point("op_ibias_mv = 0.01\nop_ikrum_mv = 35\n")
    with pytest.raises(ReadoutError):
        post.check_operating_point("op_ibias_mv = 0.01\n")
    with pytest.raises(ReadoutError):
        post.check_operating_point("op_ibias_mv = 0.01\nop_ikrum_mv = nan\n")


def test_newton_check():
    post.check_newton("Initial Transient Solution\nop_ibias_mv = 0.01\n")
    for note in ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
                 "Note: Starting source stepping", "Note: Transient op started"):
        with pytest.raises(ReadoutError):
            post.check_newton(f"Doing analysis at TEMP = 27.000000\n{note}\nop_ibias_mv = 0.01\n")


def test_quiet_main_fails_after_gmin_stepping(tmp_path):
    write_quiet(tmp_path, 1001)
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n" + log.read_text())
    assert quiet_main(tmp_path, 1) == 1


def test_main_fails_without_files(tmp_path):
    assert post.main(["channel", "--read-after", "1e-6", "--folder", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("op_ibias_mv = 0\nop_ikrum_mv = 0\n")
    (tmp_path / "readout.txt").write_text("0 0 0 0\n1e-9 1.2 1e-9 garbled\n")
    assert post.main(["channel", "--read-after", "0", "--folder", str(tmp_path)]) == 1


def test_threshold_check():
    post.check_threshold("vth_error_mv = -0.02\n")
    with pytest.raises(ReadoutError):
        post.check_threshold("vth_error_mv = 12\n")
    with pytest.raises(ReadoutError):
        post.check_threshold("vth_v = 0.63\n")


def write_quiet(folder, readback, vth_error="0.01"):
    pattern = [0, 1, 1, 0, 1, 0, 0] * 5
    columns = quiet_columns(bits_of(1000), pattern, bits_of(readback), [0] * 15 + pattern[:-15])
    rows = np.column_stack([columns["time"], columns["v(clk)"], columns["time"], columns["v(sin)"],
                            columns["time"], columns["v(sout)"]])
    with open(folder / "readout.txt", "w") as text:
        text.write("time v(clk) time v(sin) time v(sout)\n")
        np.savetxt(text, rows)
    (folder / "run.log").write_text(f"op_ibias_mv = 0\nop_ikrum_mv = 0\nvth_error_mv = {vth_error}\n"
                                    "Total analysis time (seconds) = 612.5\nTransient timepoints = 41200\n")


def quiet_main(folder, hits):
    return post.main(["quiet", "--preload", "0:0.45e-6", "--pattern", "0.5e-6:5.9e-6", "--pattern-clocks", "35",
                      "--read-after", "5.95e-6", "--hits", str(hits), "--folder", str(folder)])


def test_quiet_main_takes_off_the_real_hit(tmp_path, capsys):
    write_quiet(tmp_path, 1001)
    assert quiet_main(tmp_path, 1) == 0
    assert "count = 0" in capsys.readouterr().out


def test_quiet_main_fails_when_the_real_hit_is_lost(tmp_path):
    write_quiet(tmp_path, 1000)
    assert quiet_main(tmp_path, 1) == 1


def test_quiet_main_takes_off_both_real_hits(tmp_path, capsys):
    write_quiet(tmp_path, 1002)
    assert quiet_main(tmp_path, 2) == 0
    assert "count = 0" in capsys.readouterr().out


def test_quiet_main_shows_a_double_count(tmp_path, capsys):
    write_quiet(tmp_path, 1003)
    assert quiet_main(tmp_path, 2) == 0
    assert "count = 1" in capsys.readouterr().out


def test_quiet_main_fails_when_one_of_two_hits_is_lost(tmp_path):
    write_quiet(tmp_path, 1001)
    assert quiet_main(tmp_path, 2) == 1


def test_quiet_main_fails_on_a_moved_threshold(tmp_path):
    write_quiet(tmp_path, 1001, vth_error="-4.2")
    assert quiet_main(tmp_path, 1) == 1


def test_run_cost():
    assert post.run_cost("Total analysis time (seconds) = 90\nTransient timepoints = 1200\n") == (1.5, 1200)
    with pytest.raises(ReadoutError):
        post.run_cost("Transient timepoints = 1200\n")
